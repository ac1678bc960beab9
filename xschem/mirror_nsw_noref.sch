v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 -60 380 -60 {lab=IN}
N 380 -60 380 0 {lab=IN}
N 380 0 440 0 {lab=IN}
N 480 -90 480 -30 {lab=mid}
N 480 -180 480 -150 {lab=OUT}
N 480 -180 600 -180 {lab=OUT}
N 120 -120 440 -120 {lab=EN}
N 480 30 480 80 {lab=VSS}
N 120 80 480 80 {lab=VSS}
N 480 0 520 0 {lab=VSS}
N 480 -120 520 -120 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=XO
L=@l
W="expr( 2 * @ref_units * @ratio * @w )"
nf="expr( 2 * @ref_units * @ratio )"
ad="expr( int((2 * @ref_units * @ratio + 1) / 2) * @w * 0.29 )"
pd="expr( 2 * int((2 * @ref_units * @ratio + 1) / 2) * (@w + 0.29) )"
as="expr( int((2 * @ref_units * @ratio + 2) / 2) * @w * 0.29 )"
ps="expr( 2 * int((2 * @ref_units * @ratio + 2) / 2) * (@w + 0.29) )"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
mult=1
model=nfet_01v8
spiceprefix=""}
C {sky130_fd_pr/nfet_01v8.sym} 460 -120 0 0 {name=XS
L=@switch_l
W="expr( @switch_fingers * @switch_w )"
nf=@switch_fingers
ad="expr( int((@switch_fingers + 1) / 2) * @switch_w * 0.29 )"
pd="expr( 2 * int((@switch_fingers + 1) / 2) * (@switch_w + 0.29) )"
as="expr( int((@switch_fingers + 2) / 2) * @switch_w * 0.29 )"
ps="expr( 2 * int((@switch_fingers + 2) / 2) * (@switch_w + 0.29) )"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
mult=1
model=nfet_01v8
spiceprefix=""}
C {ipin.sym} 120 -60 0 0 {name=p1 lab=IN}
C {opin.sym} 600 -180 0 0 {name=p2 lab=OUT}
C {ipin.sym} 120 -120 0 0 {name=p3 lab=EN}
C {iopin.sym} 120 80 0 1 {name=p4 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -120 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -60 0 1 {name=l4 sig_type=std_logic lab=mid}
