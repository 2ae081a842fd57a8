* chott_ctrl -- switch drivers for the gain code and the output select
* Kit inverters from the static pins: S = D through two stages, SB = D inverted, so
* each bit's two switches are never on together for longer than an edge.
.subckt chott_ctrl D5 D4 D3 D2 D1 D0 SEL S5 S4 S3 S2 S1 S0 SB5 SB4 SB3 SB2 SB1 SB0 SELI SELB VDD VSS
XI5A D5   VSS VSS VDD VDD SB5  sky130_fd_sc_hd__inv_1
XI5B SB5  VSS VSS VDD VDD S5   sky130_fd_sc_hd__inv_1
XI4A D4   VSS VSS VDD VDD SB4  sky130_fd_sc_hd__inv_1
XI4B SB4  VSS VSS VDD VDD S4   sky130_fd_sc_hd__inv_1
XI3A D3   VSS VSS VDD VDD SB3  sky130_fd_sc_hd__inv_1
XI3B SB3  VSS VSS VDD VDD S3   sky130_fd_sc_hd__inv_1
XI2A D2   VSS VSS VDD VDD SB2  sky130_fd_sc_hd__inv_1
XI2B SB2  VSS VSS VDD VDD S2   sky130_fd_sc_hd__inv_1
XI1A D1   VSS VSS VDD VDD SB1  sky130_fd_sc_hd__inv_1
XI1B SB1  VSS VSS VDD VDD S1   sky130_fd_sc_hd__inv_1
XI0A D0   VSS VSS VDD VDD SB0  sky130_fd_sc_hd__inv_1
XI0B SB0  VSS VSS VDD VDD S0   sky130_fd_sc_hd__inv_1
XISA SEL  VSS VSS VDD VDD SELB sky130_fd_sc_hd__inv_1
XISB SELB VSS VSS VDD VDD SELI sky130_fd_sc_hd__inv_1
.ends chott_ctrl
