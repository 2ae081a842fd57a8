* bench sources of the read-out: reference, common mode, code, select, sensor, reset and
* power-down pins, and the tester's loads on OUT and REFO. SS, RST and PD start at sensor 0,
* running; decks move them with alter.
.param bit5 = {floor(code/32)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit0 = {code - 2*floor(code/2)}

Vdd   vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Iiref iref 0 1u
Riref iref 0 100meg
Ciref iref 0 1p
Vvcm  vcm_source 0 0.5
Rvcm  vcm_source vcm 10k

Vd5   d5_source 0 {vdd*bit5}
Rd5   d5_source d5 1k
Vd4   d4_source 0 {vdd*bit4}
Rd4   d4_source d4 1k
Vd3   d3_source 0 {vdd*bit3}
Rd3   d3_source d3 1k
Vd2   d2_source 0 {vdd*bit2}
Rd2   d2_source d2 1k
Vd1   d1_source 0 {vdd*bit1}
Rd1   d1_source d1 1k
Vd0   d0_source 0 {vdd*bit0}
Rd0   d0_source d0 1k
Vsel  sel_source 0 {vdd*sel}
Rsel  sel_source sel 1k
Vss1  ss1_source 0 0
Rss1  ss1_source ss1 1k
Vss0  ss0_source 0 0
Rss0  ss0_source ss0 1k
Vrst  rst_source 0 0
Rrst  rst_source rst 1k
Vpd   pd_source 0 0
Rpd   pd_source pd 1k

Rload out 0 10meg
Cload out 0 10p
* REFO is read by a high-impedance meter, so an open Kelvin line reads near VDD
Rmeter refo 0 10g
Cmeter refo 0 10p
