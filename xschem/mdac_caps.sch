v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=SUMP}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=SUMN}
C {devices/iopin.sym} -200 -220 0 0 {name=p3 lab=BFP}
C {devices/iopin.sym} -200 -180 0 0 {name=p4 lab=BAP}
C {devices/iopin.sym} -200 -140 0 0 {name=p5 lab=BBP}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=BCP}
C {devices/iopin.sym} -200 -60 0 0 {name=p7 lab=BDP}
C {devices/iopin.sym} -200 -20 0 0 {name=p8 lab=BFN}
C {devices/iopin.sym} -200 20 0 0 {name=p9 lab=BAN}
C {devices/iopin.sym} -200 60 0 0 {name=p10 lab=BBN}
C {devices/iopin.sym} -200 100 0 0 {name=p11 lab=BCN}
C {devices/iopin.sym} -200 140 0 0 {name=p12 lab=BDN}
C {devices/iopin.sym} -200 180 0 0 {name=p13 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -200 0 0 {name=CFP model=cap_mim_m3_1 W=5.44 L=5.44 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 100 -230 0 0 {name=l0a sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 100 -170 0 0 {name=l0b sig_type=std_logic lab=BFP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -200 0 0 {name=CAP model=cap_mim_m3_1 W=5.44 L=5.44 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -230 0 0 {name=l1a sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 240 -170 0 0 {name=l1b sig_type=std_logic lab=BAP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 -200 0 0 {name=CBP model=cap_mim_m3_1 W=5.44 L=5.44 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 380 -230 0 0 {name=l2a sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 380 -170 0 0 {name=l2b sig_type=std_logic lab=BBP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -200 0 0 {name=CCP model=cap_mim_m3_1 W=5.44 L=5.44 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l3a sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l3b sig_type=std_logic lab=BCP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -200 0 0 {name=CDP model=cap_mim_m3_1 W=5.44 L=5.44 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 660 -230 0 0 {name=l4a sig_type=std_logic lab=SUMP}
C {devices/lab_pin.sym} 660 -170 0 0 {name=l4b sig_type=std_logic lab=BDP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 100 0 0 {name=CFN model=cap_mim_m3_1 W=5.44 L=5.44 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 100 70 0 0 {name=l5a sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 100 130 0 0 {name=l5b sig_type=std_logic lab=BFN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 100 0 0 {name=CAN model=cap_mim_m3_1 W=5.44 L=5.44 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 240 70 0 0 {name=l6a sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 240 130 0 0 {name=l6b sig_type=std_logic lab=BAN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 100 0 0 {name=CBN model=cap_mim_m3_1 W=5.44 L=5.44 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 380 70 0 0 {name=l7a sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 380 130 0 0 {name=l7b sig_type=std_logic lab=BBN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 100 0 0 {name=CCN model=cap_mim_m3_1 W=5.44 L=5.44 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l8a sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 520 130 0 0 {name=l8b sig_type=std_logic lab=BCN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 100 0 0 {name=CDN model=cap_mim_m3_1 W=5.44 L=5.44 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 660 70 0 0 {name=l9a sig_type=std_logic lab=SUMN}
C {devices/lab_pin.sym} 660 130 0 0 {name=l9b sig_type=std_logic lab=BDN}
T {Half units of 62.5 fF: Cf 2, A group 8, B, C and D 2 each per side. Dummy ring is layout only.} 100 250 0 0 0.3 0.3 {}
