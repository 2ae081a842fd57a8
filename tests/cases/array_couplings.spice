* extracted array in miniature: per-unit VN coupling 0.2 fF, fixed 0.1 fF on BPO, 0.1 fF on bottom0, 0.3 fF on bottom1
.subckt chott_array SENSE SENS_REF VN VP BPO VCM
X0 VN BPO sky130_fd_pr__cap_mim_m3_1 l=1.05 w=1.05
X1 VN BPO sky130_fd_pr__cap_mim_m3_1 l=1.05 w=1.05
X2 VN SENSE sky130_fd_pr__cap_mim_m3_1 l=1.05 w=1.05 m=4
X3 VN bottom0 sky130_fd_pr__cap_mim_m3_1 l=1.05 w=1.05
X4 VN bottom1 sky130_fd_pr__cap_mim_m3_1 l=1.05 w=1.05
X5 VP SENS_REF sky130_fd_pr__cap_mim_m3_1 l=1.05 w=1.05
Cw0 BPO VN 5e-16
Cw1 VN SENSE 8e-16
Cw2 VN bottom0 3e-16
Cw3 bottom1 VN 5e-16
Cw4 BPO SENS_REF 3.1e-14
.ends chott_array
