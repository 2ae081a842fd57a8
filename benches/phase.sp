* phase -- the settle phase: its low corner, its bias devices' headroom, vg's move and the gates as it ends, the low corner after it
* The whole read-out with the four sensors on their lines, sensor 0 selected; the settle
* timer's output is left to itself and the logic's input STLD is driven by the bench: low
* holds the phase on, high ends it. The low corner is read from the tone source to BPO at
* codes 0 and 63: in the phase, 3 dB below the band's peak, since 1 kHz sits on its slope;
* after it, 3 dB below the 1 kHz gain as the gain bench reads f_low. chott_bpf is a
* schematic, so its devices are read by name.
.include cells/chott.spice
.option gmin=1e-15 klu noopiter
* gear: the trapezoidal rule rings for some 10 ns after the gate edges, by a few mV
.option method=gear
.param code=63 sel=1
.include benches/sources.inc
.include benches/tiles.inc
Xchott vdd 0 iref vcm sense0 sense1 sense2 sense3 sens_ref0 sens_ref1 sens_ref2 sens_ref3
+      d5 d4 d3 d2 d1 d0 sel ss1 ss0 rst pd out refo out vn vn stlt stld chott_channel
Vstld stld_source 0 dc 0 pwl(0 0 1 0)
Rstld stld_source stld 1k

.control
let supply = 0
let level = 0
let fl_in_low = 1e9
let fl_in_high = 0
let fl_after = 0
let margin = 0
let headroom = 1e6
let vg_before = 0
let gain_in = 0
op
let supply = v(vdd)
let bpo_vcm_mv = 1000*(v(xchott.bpo) - v(vcm))
echo "bpo_vcm_mv = $&bpo_vcm_mv"
save xchott.bpo xchott.xbpf.vg xchott.xbpf.vs xchott.xbpf.vsn stld vdd vcm
alter vtone0 acmag = 1

* HEADROOM OF THE BIAS DEVICES IN THE PHASE
* each loop's replica, common gate, source and the drain-end unit of its sink, and the
* settle loops' own 0.1 nA diode and its sink
set worst_device = none
foreach device xsr xmr
  let margin = 1000*(abs(@m.xchott.xbpf.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchott.xbpf.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  echo {$device}_margin_mv = $&margin
  if margin < headroom
    let headroom = margin
    set worst_device = $device
  end
end
foreach device xnr
  let margin = 1000*(abs(@m.xchott.xbpf.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xchott.xbpf.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  echo {$device}_margin_mv = $&margin
  if margin < headroom
    let headroom = margin
    set worst_device = $device
  end
end
foreach device xscg xsk1 xnk1 xsl1 xmcg xmk1 xml1
  let margin = 1000*(abs(@m.xchott.xbpf.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchott.xbpf.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
  echo {$device}_margin_mv = $&margin
  if margin < headroom
    let headroom = margin
    set worst_device = $device
  end
end
foreach device xspl xncg xns xspd xmpl
  let margin = 1000*(abs(@m.xchott.xbpf.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchott.xbpf.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
  echo {$device}_margin_mv = $&margin
  if margin < headroom
    let headroom = margin
    set worst_device = $device
  end
end
echo "least margin at $worst_device"
echo "phase_headroom_mv = $&headroom"

* LOW CORNER IN THE PHASE
foreach code 0 63
  let level = supply*floor($code/63)
  foreach bit 0 1 2 3 4 5
    alter vd{$bit} dc = $&level
  end
  ac dec 50 1 100k
  let hb = db(v(xchott.bpo))
  let edge = vecmax(hb) - 3
  meas ac fl when hb=edge cross=1
  echo phase_fl_code{$code}_hz = $&fl
  meas ac g1k find hb at=1k
  let gain_in = g1k
  if fl < fl_in_low
    let fl_in_low = fl
  end
  if fl > fl_in_high
    let fl_in_high = fl
  end
end
echo "phase_fl_hz = $&fl_in_low"
echo "phase_fl_hz = $&fl_in_high"

* VG ACROSS THE PHASE'S END
* tone off, code 63: STLD rises at 0.1 ms through its 1 kOhm, vs goes to VDD and vsn to VSS.
* vg is read against VCM, the source and well of its replica and of every stack: the gate
* edges put a spike of a few mV and some 10 ns on VCM through the bench's 10 kOhm, and vg
* follows it through the replica, which the stacks do not see. vg alone is printed too.
alter vtone0 acmag = 0
alter @vstld[pwl] = [ 0 0 100u 0 100.02u $&supply ]
tran 1u 2.1m 0 1u
let vg_vcm = v(xchott.xbpf.vg) - v(vcm)
meas tran vg_at_end find vg_vcm at=99u
let vg_dev = abs(vg_vcm - vg_at_end)
meas tran vg_move max vg_dev from=100u to=2.1m
let vg_move_mv = 1000*vg_move
meas tran vg_alone_at_end find v(xchott.xbpf.vg) at=99u
let vg_alone_dev = abs(v(xchott.xbpf.vg) - vg_alone_at_end)
meas tran vg_alone_move max vg_alone_dev from=100u to=2.1m
let vg_alone_move_mv = 1000*vg_alone_move
meas tran vg_late find vg_vcm at=2.1m
let vg_late_mv = 1000*(vg_late - vg_at_end)
echo "vg_alone_move_mv = $&vg_alone_move_mv"
* the gates 0.5 ms after the phase's end, against VDD (P stacks) and VSS (N stacks)
meas tran vs_late find v(xchott.xbpf.vs) at=600u
meas tran vsn_late find v(xchott.xbpf.vsn) at=600u
let gate_off_mv = 1000*(supply - vs_late)
if 1000*vsn_late > gate_off_mv
  let gate_off_mv = 1000*vsn_late
end
echo "gate_off_mv = $&gate_off_mv"
echo "vg_late_mv = $&vg_late_mv"
meas tran bpo_before find v(xchott.bpo) at=99u
meas tran bpo_after find v(xchott.bpo) at=2.1m
let bpo_edge_mv = 1000*(bpo_after - bpo_before)
echo "bpo_edge_mv = $&bpo_edge_mv"
echo "vg_move_mv = $&vg_move_mv"

* LOW CORNER AFTER THE PHASE
alter vstld dc = $&supply
alter @vstld[pwl] = [ 0 $&supply 1 $&supply ]
alter vtone0 acmag = 1
ac dec 50 0.5 100k
let hb = db(v(xchott.bpo))
meas ac mid find hb at=1k
let edge = mid - 3
meas ac fl when hb=edge cross=1
echo "f_low_after_phase_hz = $&fl"
* the 1 kHz gain at code 63 in the phase against after it, for the tone's settling
let gain_err_pct = 100*(10^((gain_in - mid)/20) - 1)
echo "phase_gain_err_pct = $&gain_err_pct"
.endc
.end
