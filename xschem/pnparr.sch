v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 -80 480 -80 {lab=E1}
N 480 -80 480 -30 {lab=E1}
N 980 -80 980 -30 {lab=EN}
N 980 -80 1340 -80 {lab=EN}
N 120 0 440 0 {lab=B}
N 1020 0 1060 0 {lab=B}
N 480 30 480 80 {lab=C}
N 980 30 980 80 {lab=C}
N 480 80 980 80 {lab=C}
N 120 80 480 80 {lab=C}
C {sky130_fd_pr/pnp_05v5.sym} 460 0 0 0 {name=XQ1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=""}
C {sky130_fd_pr/pnp_05v5.sym} 1000 0 0 1 {name=XQN
model=pnp_05v5_W3p40L3p40
m="expr( @rows * @columns - 1 )"
spiceprefix=""}
C {iopin.sym} 120 -80 0 1 {name=p1 lab=E1}
C {iopin.sym} 1340 -80 0 0 {name=p2 lab=EN}
C {iopin.sym} 120 0 0 1 {name=p3 lab=B}
C {iopin.sym} 120 80 0 1 {name=p4 lab=C}
C {lab_pin.sym} 1060 0 0 1 {name=l1 sig_type=std_logic lab=B}
