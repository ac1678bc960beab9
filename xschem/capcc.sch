v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 -80 460 -80 {lab=TOPA}
N 460 -80 460 -30 {lab=TOPA}
N 460 30 460 80 {lab=BOTA}
N 120 80 460 80 {lab=BOTA}
N 1000 -80 1340 -80 {lab=TOPB}
N 1000 -80 1000 -30 {lab=TOPB}
N 1000 30 1000 80 {lab=BOTB}
N 1000 80 1340 80 {lab=BOTB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 0 0 0 {name=XCA
model=cap_mim_m3_1
W=@unit_w
L=@unit_l
MF=@units
spiceprefix=""}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=XCB
model=cap_mim_m3_1
W=@unit_w
L=@unit_l
MF=@units
spiceprefix=""}
C {iopin.sym} 120 -80 0 1 {name=p1 lab=TOPA}
C {iopin.sym} 120 80 0 1 {name=p2 lab=BOTA}
C {iopin.sym} 1340 -80 0 0 {name=p3 lab=TOPB}
C {iopin.sym} 1340 80 0 0 {name=p4 lab=BOTB}
C {iopin.sym} 120 180 0 1 {name=p5 lab=VSS}
T {dummy units short both plates to VSS and LVS drops them, so no device is on VSS} 120 220 0 0 0.2 0.2 {}
