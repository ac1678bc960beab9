v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 -200 1240 -200 {lab=VDD}
N 320 -200 320 -150 {lab=VDD}
N 780 -200 780 -150 {lab=VDD}
N 1240 -200 1240 -150 {lab=VDD}
N 320 -90 320 10 {lab=Y}
N 780 -90 780 -40 {lab=Y}
N 1240 -90 1240 -40 {lab=Y}
N 320 -40 1360 -40 {lab=Y}
N 320 70 320 130 {lab=n1}
N 320 190 320 250 {lab=n2}
N 320 310 320 360 {lab=VSS}
N 120 360 320 360 {lab=VSS}
N 240 -120 280 -120 {lab=A}
N 240 40 280 40 {lab=A}
N 240 -120 240 40 {lab=A}
N 120 -40 240 -40 {lab=A}
N 120 160 280 160 {lab=B}
N 700 -120 740 -120 {lab=B}
N 120 280 280 280 {lab=C}
N 1160 -120 1200 -120 {lab=C}
N 320 -120 560 -120 {lab=VDD}
N 780 -120 1020 -120 {lab=VDD}
N 1240 -120 1480 -120 {lab=VDD}
N 320 40 560 40 {lab=VSS}
N 320 160 560 160 {lab=VSS}
N 320 280 560 280 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -120 0 0 {name=XPA
L=@l
W="expr( @wp * @fingers )"
nf=@fingers
ad="expr( int((@fingers + 1) / 2) * @wp * 0.29 )"
pd="expr( 2 * int((@fingers + 1) / 2) * (@wp + 0.29) )"
as="expr( int((@fingers + 2) / 2) * @wp * 0.29 )"
ps="expr( 2 * int((@fingers + 2) / 2) * (@wp + 0.29) )"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
mult=1
model=pfet_01v8
spiceprefix=""}
C {sky130_fd_pr/pfet_01v8.sym} 760 -120 0 0 {name=XPB
L=@l
W="expr( @wp * @fingers )"
nf=@fingers
ad="expr( int((@fingers + 1) / 2) * @wp * 0.29 )"
pd="expr( 2 * int((@fingers + 1) / 2) * (@wp + 0.29) )"
as="expr( int((@fingers + 2) / 2) * @wp * 0.29 )"
ps="expr( 2 * int((@fingers + 2) / 2) * (@wp + 0.29) )"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
mult=1
model=pfet_01v8
spiceprefix=""}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -120 0 0 {name=XPC
L=@l
W="expr( @wp * @fingers )"
nf=@fingers
ad="expr( int((@fingers + 1) / 2) * @wp * 0.29 )"
pd="expr( 2 * int((@fingers + 1) / 2) * (@wp + 0.29) )"
as="expr( int((@fingers + 2) / 2) * @wp * 0.29 )"
ps="expr( 2 * int((@fingers + 2) / 2) * (@wp + 0.29) )"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
mult=1
model=pfet_01v8
spiceprefix=""}
C {sky130_fd_pr/nfet_01v8.sym} 300 40 0 0 {name=XNA
L=@l
W="expr( @wn * @fingers )"
nf=@fingers
ad="expr( int((@fingers + 1) / 2) * @wn * 0.29 )"
pd="expr( 2 * int((@fingers + 1) / 2) * (@wn + 0.29) )"
as="expr( int((@fingers + 2) / 2) * @wn * 0.29 )"
ps="expr( 2 * int((@fingers + 2) / 2) * (@wn + 0.29) )"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
mult=1
model=nfet_01v8
spiceprefix=""}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=XNB
L=@l
W="expr( @wn * @fingers )"
nf=@fingers
ad="expr( int((@fingers + 1) / 2) * @wn * 0.29 )"
pd="expr( 2 * int((@fingers + 1) / 2) * (@wn + 0.29) )"
as="expr( int((@fingers + 2) / 2) * @wn * 0.29 )"
ps="expr( 2 * int((@fingers + 2) / 2) * (@wn + 0.29) )"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
mult=1
model=nfet_01v8
spiceprefix=""}
C {sky130_fd_pr/nfet_01v8.sym} 300 280 0 0 {name=XNC
L=@l
W="expr( @wn * @fingers )"
nf=@fingers
ad="expr( int((@fingers + 1) / 2) * @wn * 0.29 )"
pd="expr( 2 * int((@fingers + 1) / 2) * (@wn + 0.29) )"
as="expr( int((@fingers + 2) / 2) * @wn * 0.29 )"
ps="expr( 2 * int((@fingers + 2) / 2) * (@wn + 0.29) )"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
mult=1
model=nfet_01v8
spiceprefix=""}
C {ipin.sym} 120 -40 0 0 {name=p1 lab=A}
C {ipin.sym} 120 160 0 0 {name=p2 lab=B}
C {ipin.sym} 120 280 0 0 {name=p3 lab=C}
C {opin.sym} 1360 -40 0 0 {name=p4 lab=Y}
C {iopin.sym} 120 -200 0 1 {name=p5 lab=VDD}
C {iopin.sym} 120 360 0 1 {name=p6 lab=VSS}
C {lab_pin.sym} 700 -120 0 0 {name=l1 sig_type=std_logic lab=B}
C {lab_pin.sym} 1160 -120 0 0 {name=l2 sig_type=std_logic lab=C}
C {lab_pin.sym} 560 -120 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -120 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 -120 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 40 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 160 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 280 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} 320 220 0 1 {name=l10 sig_type=std_logic lab=n2}
