* chott -- the CHOTT read-out: mirror, mux, band-pass, array, buffer and switch drivers
* Included by the benches; the leaf cells come from the sign-off netlist. The four sensors
* are macros of their own in the tiles (chott_sense), each on its own SENSE_i and Kelvin
* line SENS_REF_i. IREF is the mirror's diode node (VBP); the tails of the band-pass and the
* buffer mirror from it. REFO is the mux's SENS_REF bus, the tester's Kelvin reference.
* chott_channel brings out both feedback loops (FB of the buffer, VN on either side) so
* the stability benches can break them; chott closes them.
* The switch drivers are a level above their kit cells, which the sign-off netlist gives
* extracted, so they come in here rather than from the sign-off netlist.
.include chott_ctrl.spice

.subckt chott_channel VDD VSS IREF VCM SENSE0 SENSE1 SENSE2 SENSE3 SENS_REF0 SENS_REF1
+ SENS_REF2 SENS_REF3 D5 D4 D3 D2 D1 D0 SEL SS1 SS0 RST PD OUT REFO FB VN VN_OTA
XMIRROR VDD IREF SENSE0 SENSE1 SENSE2 SENSE3 chott_mirror
XMUX    SENSE0 SENSE1 SENSE2 SENSE3 SENS_REF0 SENS_REF1 SENS_REF2 SENS_REF3 SENSE REFO
+       M3 M2 M1 M0 PUB PL VDD VSS chott_mux
XBPF    VDD VSS VCM VN_OTA VP BPO IREF RSTB PDB PL chott_bpf
XARRAY  SENSE REFO VN VP BPO VCM S5 S4 S3 S2 S1 S0 SB5 SB4 SB3 SB2 SB1 SB0 VSS chott_array
XBUF    VDD VSS SENSE BPO FB SELI SELB OUT IREF PDI chott_buf
XCTRL   D5 D4 D3 D2 D1 D0 SEL SS1 SS0 RST PD PORD HOLDD STLD S5 S4 S3 S2 S1 S0 SB5 SB4 SB3 SB2
+       SB1 SB0 SELI SELB M3 M2 M1 M0 PUB RSTB PDI PDB PARK RSTI STL VDD VSS chott_ctrl
* the settle timer's output goes straight to the logic as STLD
XHOLD   VDD VSS IREF PDI PARK RSTI PORD HOLDD STLD chott_hold

* ESTIMATED TOP-LEVEL WIRE LOADS
* Routing between the blocks, which stays a schematic; the drawn cells' own wiring comes
* from their extracted netlists. The lines to the sensors are outside the macro.
CWSENSE SENSE    VSS 30f      $ 300 um bus from the mux to the array switches and the buffer
CWREF   REFO     VSS 30f      $ Kelvin bus beside SENSE, and on to the REFO pin
CWVN    VN       VSS 5f
CWVP    VP       VSS 5f
CWBPO   BPO      VSS 10f
CWBPOVN BPO      VN  0.05f    $ kept apart in routing, counted in the gain centring
CWOUT   OUT      VSS 20f
CWBIAS  IREF     VSS 20f
.ends chott_channel

.subckt chott VDD VSS IREF VCM SENSE0 SENSE1 SENSE2 SENSE3 SENS_REF0 SENS_REF1 SENS_REF2
+ SENS_REF3 D5 D4 D3 D2 D1 D0 SEL SS1 SS0 RST PD OUT REFO
XCHANNEL VDD VSS IREF VCM SENSE0 SENSE1 SENSE2 SENSE3 SENS_REF0 SENS_REF1 SENS_REF2 SENS_REF3
+        D5 D4 D3 D2 D1 D0 SEL SS1 SS0 RST PD OUT REFO OUT VN VN chott_channel
.ends chott
