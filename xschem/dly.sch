v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 -280 320 -280 {lab=VDD}
N 320 -280 320 -230 {lab=VDD}
N 320 -170 320 -110 {lab=p1}
N 320 -50 320 50 {lab=Y}
N 320 0 440 0 {lab=Y}
N 320 110 320 170 {lab=n1}
N 320 230 320 280 {lab=VSS}
N 120 280 320 280 {lab=VSS}
N 240 -80 280 -80 {lab=A}
N 240 80 280 80 {lab=A}
N 240 -80 240 80 {lab=A}
N 120 0 240 0 {lab=A}
N 120 -200 280 -200 {lab=VBP}
N 120 200 280 200 {lab=VBN}
N 320 -200 560 -200 {lab=VDD}
N 320 -80 560 -80 {lab=VDD}
N 320 80 560 80 {lab=VSS}
N 320 200 560 200 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=XPS
L=@starve_l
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -80 2 1 {name=XP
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
C {sky130_fd_pr/nfet_01v8.sym} 300 80 2 1 {name=XN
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
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=XNS
L=@starve_l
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
C {ipin.sym} 120 0 0 0 {name=p1 lab=A}
C {opin.sym} 440 0 0 0 {name=p2 lab=Y}
C {ipin.sym} 120 -200 0 0 {name=p3 lab=VBP}
C {ipin.sym} 120 200 0 0 {name=p4 lab=VBN}
C {iopin.sym} 120 -280 0 1 {name=p5 lab=VDD}
C {iopin.sym} 120 280 0 1 {name=p6 lab=VSS}
C {lab_pin.sym} 560 -200 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 -80 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 80 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -140 0 1 {name=l5 sig_type=std_logic lab=p1}
C {lab_pin.sym} 320 140 0 1 {name=l6 sig_type=std_logic lab=n1}
