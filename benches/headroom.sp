* headroom -- least VSD - Vdsat over every tail, cascode, mirror and gain device, both SEL modes
* Each device's margin is |VDS| - |Vdsat| at the operating point. A series stack counts by
* its drain-end unit (XMB2, XMK1), which is the one that leaves saturation first.
.include cells/chott.spice
.option gmin=1e-15
.param code=63 sel=0
.include benches/sources.inc
Xchott vdd 0 iref vcm sens_s sens_ref d5 d4 d3 d2 d1 d0 sel out chott
Vsens sens_s 0 0
Vref  sens_ref 0 0

.control
set worst = 1e6
set worst_device = none
let supply = 0
op
let bpo_vcm_mv = 1000*(v(xchott.xchannel.bpo) - v(vcm))
echo "bpo_vcm_mv = $&bpo_vcm_mv"
let supply = v(vdd)
foreach select 0 1
  let level = $select*supply
  alter vsel dc = $&level
  op
  if $select = 0
    set pair = xbuf.xina
  else
    set pair = xbuf.xinb
  end
  foreach device xmirror.xmi xmirror.xmo xbpf.xmt xbpf.xms xbpf.xmb2 xbpf.xmbn xbuf.xtail xbuf.xsource
    let margin = 1000*(abs(@m.xchott.xchannel.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchott.xchannel.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
    if margin < $worst
      set worst = "$&margin"
      set worst_device = $device
    end
  end
  foreach device xmirror.xmoc xbpf.xmsc xbpf.xmp1 xbpf.xmp2 xbuf.xcascode $pair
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
end
echo "least margin at $worst_device"
echo "headroom_mv = $worst"
.endc
.end
