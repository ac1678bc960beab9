v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 0 280 0 {lab=INA}
N 520 0 680 0 {lab=INB}
N 320 30 320 100 {lab=DA}
N 320 100 400 100 {lab=DA}
N 480 30 480 140 {lab=DB}
N 480 140 600 140 {lab=DB}
N 320 -80 320 -30 {lab=S}
N 480 -80 480 -30 {lab=S}
N 120 -80 320 -80 {lab=S}
N 320 -80 480 -80 {lab=S}
N 320 0 350 0 {lab=VDD}
N 450 0 480 0 {lab=VDD}
N 120 -140 200 -140 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=XA
L=@l
W="expr( 2 * @units * @w )"
nf="expr( 2 * @units )"
ad="expr( int((2 * @units + 1) / 2) * @w * 0.29 )"
pd="expr( 2 * int((2 * @units + 1) / 2) * (@w + 0.29) )"
as="expr( int((2 * @units + 2) / 2) * @w * 0.29 )"
ps="expr( 2 * int((2 * @units + 2) / 2) * (@w + 0.29) )"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
mult=1
model=pfet_01v8
spiceprefix=""}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 1 {name=XB
L=@l
W="expr( 2 * @units * @w )"
nf="expr( 2 * @units )"
ad="expr( int((2 * @units + 1) / 2) * @w * 0.29 )"
pd="expr( 2 * int((2 * @units + 1) / 2) * (@w + 0.29) )"
as="expr( int((2 * @units + 2) / 2) * @w * 0.29 )"
ps="expr( 2 * int((2 * @units + 2) / 2) * (@w + 0.29) )"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
mult=1
model=pfet_01v8
spiceprefix=""}
C {ipin.sym} 120 0 0 0 {name=p1 lab=INA}
C {ipin.sym} 680 0 0 1 {name=p2 lab=INB}
C {opin.sym} 400 100 0 0 {name=p3 lab=DA}
C {opin.sym} 600 140 0 0 {name=p4 lab=DB}
C {iopin.sym} 120 -80 0 1 {name=p5 lab=S}
C {iopin.sym} 120 -140 0 1 {name=p6 lab=VDD}
C {lab_pin.sym} 350 0 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 450 0 0 0 {name=l2 sig_type=std_logic lab=VDD}
