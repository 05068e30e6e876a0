v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=REFP}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=REFN}
C {devices/iopin.sym} -200 -220 0 0 {name=p3 lab=T1}
C {devices/iopin.sym} -200 -180 0 0 {name=p4 lab=T2}
C {devices/iopin.sym} -200 -140 0 0 {name=p5 lab=T3}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=T4}
C {devices/iopin.sym} -200 -60 0 0 {name=p7 lab=T5}
C {devices/iopin.sym} -200 -20 0 0 {name=p8 lab=T6}
C {devices/iopin.sym} -200 20 0 0 {name=p9 lab=T7}
C {devices/iopin.sym} -200 60 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 100 -200 0 0 {name=R1 L=33.84 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -230 0 0 {name=l1a sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 100 -170 0 0 {name=l1b sig_type=std_logic lab=REFN}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l1c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 240 -200 0 0 {name=R2 L=33.84 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -230 0 0 {name=l2a sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 240 -170 0 0 {name=l2b sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l2c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 380 -200 0 0 {name=R3 L=33.84 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 -230 0 0 {name=l3a sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 380 -170 0 0 {name=l3b sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 360 -200 0 0 {name=l3c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 520 -200 0 0 {name=R4 L=33.84 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l4a sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l4b sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l4c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 660 -200 0 0 {name=R5 L=33.84 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 -230 0 0 {name=l5a sig_type=std_logic lab=T5}
C {devices/lab_pin.sym} 660 -170 0 0 {name=l5b sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 640 -200 0 0 {name=l5c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 800 -200 0 0 {name=R6 L=33.84 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l6a sig_type=std_logic lab=T6}
C {devices/lab_pin.sym} 800 -170 0 0 {name=l6b sig_type=std_logic lab=T5}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l6c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 940 -200 0 0 {name=R7 L=33.84 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 -230 0 0 {name=l7a sig_type=std_logic lab=T7}
C {devices/lab_pin.sym} 940 -170 0 0 {name=l7b sig_type=std_logic lab=T6}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l7c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1080 -200 0 0 {name=R8 L=33.84 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 -230 0 0 {name=l8a sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 1080 -170 0 0 {name=l8b sig_type=std_logic lab=T7}
C {devices/lab_pin.sym} 1060 -200 0 0 {name=l8c sig_type=std_logic lab=VSS}
T {Eight equal segments of 50 kOhm, about 24 squares each. The dummy segment at each end of the row is layout only.} 100 -100 0 0 0.3 0.3 {}
