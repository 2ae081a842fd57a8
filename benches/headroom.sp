* headroom -- least VSD - Vdsat over every tail, cascode, mirror and gain device, each sensor, both SEL modes
* Each device's margin is |VDS| - |Vdsat| at the operating point. A series stack counts by
* its drain-end unit (XMB2, XMK1), which is the one that leaves saturation first. The drawn
* mirror's devices cannot be read after extraction: a probe unit outside the IP is set to
* the voltages of their labelled nodes (VDD, VBP, xi, xo0..xo3, SENSE0..3) and read
* instead; the mirror does not see SEL or the selection, so it is probed once.
.include cells/chott.spice
.option gmin=1e-15
.param code=63 sel=0
.include benches/sources.inc
.include benches/tiles.inc
Xchott vdd 0 iref vcm sense0 sense1 sense2 sense3 sens_ref0 sens_ref1 sens_ref2 sens_ref3
+      d5 d4 d3 d2 d1 d0 sel ss1 ss0 rst pd out refo chott

* PROBE UNITS
Vprobe_d probe_d 0 0
Vprobe_g probe_g 0 0
Vprobe_s probe_s 0 0
Vprobe_b probe_b 0 0
Xprobe    probe_d probe_g probe_s probe_b sky130_fd_pr__pfet_01v8     W=0.42 L=20
Xprobelvt probe_d probe_g probe_s probe_b sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20

.control
set worst = 1e6
set worst_device = none
let supply = 0
let node = 0
op
let bpo_vcm_mv = 1000*(v(xchott.xchannel.bpo) - v(vcm))
echo "bpo_vcm_mv = $&bpo_vcm_mv"
let supply = v(vdd)

* DRAWN MIRROR BY PROBE
* the probes are apart from the IP, so every operating point gives the IP's nodes again
* units: 1 the input's main device, 2 each output's main device, 3 each output's cascode
foreach unit 1 2 3
  foreach s 0 1 2 3
    let node = v(vdd)
    set node_vdd = "$&node"
    let node = v(iref)
    set node_vbp = "$&node"
    let node = v(xchott.xchannel.xmirror.xi)
    set node_xi = "$&node"
    let node = v(xchott.xchannel.xmirror.xo{$s})
    set node_xo = "$&node"
    let node = v(sense{$s})
    set node_sense = "$&node"
    if $unit = 1
      alter vprobe_d dc = $node_xi
      alter vprobe_s dc = $node_vdd
      set probe = xprobe.msky130_fd_pr__pfet_01v8
      set name = main_in
    end
    if $unit = 2
      alter vprobe_d dc = $node_xo
      alter vprobe_s dc = $node_vdd
      set probe = xprobe.msky130_fd_pr__pfet_01v8
      set name = main_out{$s}
    end
    if $unit = 3
      alter vprobe_d dc = $node_sense
      alter vprobe_s dc = $node_xo
      set probe = xprobelvt.msky130_fd_pr__pfet_01v8_lvt
      set name = cascode_out{$s}
    end
    alter vprobe_g dc = $node_vbp
    alter vprobe_b dc = $node_vdd
    op
    let margin = 1000*(abs(@m.{$probe}[vds]) - abs(@m.{$probe}[vdsat]))
    echo mirror_{$name}_margin_mv = $&margin
    if margin < $worst
      set worst = "$&margin"
      set worst_device = xmirror.$name
    end
    if $unit = 1
      break
    end
  end
end

* READ-OUT DEVICES, EACH SENSOR SELECTED, BOTH SEL MODES
foreach s 0 1 2 3
  let level = supply*floor($s/2)
  alter vss1 dc = $&level
  let level = supply*($s - 2*floor($s/2))
  alter vss0 dc = $&level
  foreach select 0 1
    let level = $select*supply
    alter vsel dc = $&level
    op
    if $select = 0
      set pair = xbuf.xina
    else
      set pair = xbuf.xinb
    end
    foreach device xbpf.xmt xbpf.xms xbpf.xmb2 xbpf.xmbn xbuf.xtail xbuf.xsource
      let margin = 1000*(abs(@m.xchott.xchannel.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchott.xchannel.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
      if margin < $worst
        set worst = "$&margin"
        set worst_device = $device
      end
    end
    foreach device xbpf.xmsc xbpf.xmp1 xbpf.xmp2 xbuf.xcascode $pair
      let margin = 1000*(abs(@m.xchott.xchannel.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchott.xchannel.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
      if margin < $worst
        set worst = "$&margin"
        set worst_device = $device
      end
    end
    foreach device xbpf.xmn1 xbpf.xmn2 xbpf.xmn3 xbpf.xmn4 xbpf.xmk1
      let margin = 1000*(abs(@m.xchott.xchannel.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchott.xchannel.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
      if margin < $worst
        set worst = "$&margin"
        set worst_device = $device
      end
    end
    foreach device xbuf.xload xbuf.xdriver
      let margin = 1000*(abs(@m.xchott.xchannel.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xchott.xchannel.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
      if margin < $worst
        set worst = "$&margin"
        set worst_device = $device
      end
    end
    echo least margin so far $worst mV at $worst_device, sensor $s, SEL $select
  end
end
echo "least margin at $worst_device"
echo "headroom_mv = $worst"
.endc
.end
