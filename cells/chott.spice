* chott -- the CHOTT channel: mirror, sensor, band-pass, array, buffer and switch drivers
* Included by the benches; the leaf cells come from the sign-off netlist. IREF is the
* mirror's diode node (VBP); the tails of the band-pass and the buffer mirror from it.
* chott_channel brings out both feedback loops (FB of the buffer, VN on either side) so
* the stability benches can break them; chott closes them.
* The switch drivers are a level above their kit cells, which the sign-off netlist gives
* extracted, so they come in here rather than from the sign-off netlist.
.include chott_ctrl.spice

.subckt chott_channel VDD VSS IREF VCM SENS_S SENS_REF D5 D4 D3 D2 D1 D0 SEL OUT FB VN VN_OTA
XMIRROR VDD IREF SENSE chott_mirror
XSENSE  SENSE SENS_S chott_sense
XBPF    VDD VSS VCM VN_OTA VP BPO IREF chott_bpf
XARRAY  SENSE SENS_REF VN VP BPO VCM S5 S4 S3 S2 S1 S0 SB5 SB4 SB3 SB2 SB1 SB0 VSS chott_array
XBUF    VDD VSS SENSE BPO FB SELI SELB OUT IREF chott_buf
XCTRL   D5 D4 D3 D2 D1 D0 SEL S5 S4 S3 S2 S1 S0 SB5 SB4 SB3 SB2 SB1 SB0 SELI SELB VDD VSS chott_ctrl

* ESTIMATED TOP-LEVEL WIRE LOADS
* Routing between the blocks, which stays a schematic; the drawn cells' own wiring comes
* from their extracted netlists.
CWSENSE SENSE    VSS 30f      $ 300 um from the sensor in the tile to the read-out
CWREF   SENS_REF VSS 30f      $ Kelvin line, routed beside SENSE
CWVN    VN       VSS 5f
CWVP    VP       VSS 5f
CWBPO   BPO      VSS 10f
CWBPOVN BPO      VN  0.05f    $ kept apart in routing, counted in the gain centring
CWOUT   OUT      VSS 20f
CWBIAS  IREF     VSS 20f
.ends chott_channel

.subckt chott VDD VSS IREF VCM SENS_S SENS_REF D5 D4 D3 D2 D1 D0 SEL OUT
XCHANNEL VDD VSS IREF VCM SENS_S SENS_REF D5 D4 D3 D2 D1 D0 SEL OUT OUT VN VN chott_channel
.ends chott
