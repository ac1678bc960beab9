v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 -80 460 -80 {lab=A1}
N 460 -80 460 -30 {lab=A1}
N 460 30 460 80 {lab=A2}
N 120 80 460 80 {lab=A2}
N 1000 -80 1340 -80 {lab=B1}
N 1000 -80 1000 -30 {lab=B1}
N 1000 30 1000 80 {lab=B2}
N 1000 80 1340 80 {lab=B2}
N 400 0 440 0 {lab=VSS}
N 1020 0 1060 0 {lab=VSS}
N 120 180 200 180 {lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 0 0 0 {name=XRA
L=@l
model=res_high_po_0p35
mult=@units
spiceprefix=""}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 0 1 {name=XRB
L=@l
model=res_high_po_0p35
mult=@units
spiceprefix=""}
C {iopin.sym} 120 -80 0 1 {name=p1 lab=A1}
C {iopin.sym} 120 80 0 1 {name=p2 lab=A2}
C {iopin.sym} 1340 -80 0 0 {name=p3 lab=B1}
C {iopin.sym} 1340 80 0 0 {name=p4 lab=B2}
C {iopin.sym} 120 180 0 1 {name=p5 lab=VSS}
C {lab_pin.sym} 400 0 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {mult stands for the units in parallel; a generated cell draws one instance per unit, because ngspice drops m on this resistor} 120 240 0 0 0.2 0.2 {}
