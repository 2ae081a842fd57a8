* rst_leak -- the off reset switches' leak into VN and VP against a stack's current, and the bias switches' leak
* chott_bpf alone (no sensor, no tone), running (RSTB and PDB high, PARK and STL low: the
* settle phase over), biased from the mirror
* at 1 uA. VN, VP and BPO are held at VCM through series sources, so each stack sits at zero
* bias and the DC current in the VN source is what the off switches put into VN (with the
* share of the middle node's switch that reaches VN through four of the stack's seven
* units). A stack's current is I_s = g Vt, its small-signal conductance g from the BPO-to-VN
* transadmittance at 1 mHz times kT/q: a DC leak I moves the stack to about (I / I_s) Vt and
* its conductance, and fL with it, by about I / I_s. The ratio is judged on both sides.
* The switches on the bias nodes vg, PL and yr are the vg park and PL's pull-down while
* parked; chott_bpf is a schematic cell, so their devices are read: channel and the drain
* junction on vg and on PL, each as a magnitude. Every pA on vg or PL is 1% of the replica
* loop's 0.1 nA.
* abstol 1e-16 resolves the fA leaks; reltol is ngspice's default: at 1e-5 and 1e-4 the
* operating point of the settle path's fA nodes failed at tt or ss_cold and ngspice fell
* back to a transient one, whose leaks are meaningless
.option gmin=1e-15 abstol=1e-16 reltol=1e-3
Vdd   vdd   0   {vdd}
Vvcm  vcm   0   0.5
Iiref vbp   0   1u
Vsns  sns   0   0.35
Xmir  vdd vbp sns sns sns sns chott_mirror
Vvn   vn    vcm 0 ac 0
Vvp   vp    vcm 0 ac 0
Vbpo  bpo   vcm 0 ac 0
Vrstb rstb  0   {vdd}
Vpdb  pdb   0   {vdd}
Vpark park  0   0
Vstl  stl   0   0
Xbpf  vdd 0 vcm vn vp bpo vbp rstb pdb pl park stl chott_bpf
Btemp temperature 0 v = temper
* the off settle stacks' inner nodes sit on their wells at VCM, held by junctions at zero
* bias alone: started there, the operating point does not wander off into the transient
* fallback that it found at ss_cold without them
.nodeset v(xbpf.sf1)=0.5 v(xbpf.sf2)=0.5 v(xbpf.sg1)=0.5 v(xbpf.sg2)=0.5 v(xbpf.nf1)=0.5
+ v(xbpf.nf2)=0.5 v(xbpf.nf3)=0.5 v(xbpf.nf4)=0.5 v(xbpf.nf5)=0.5 v(xbpf.nf6)=0.5
+ v(xbpf.nf7)=0.5 v(xbpf.nf8)=0.5 v(xbpf.nf9)=0.5 v(xbpf.nf10)=0.5 v(xbpf.nf11)=0.5
+ v(xbpf.ng1)=0.5 v(xbpf.ng2)=0.5 v(xbpf.ng3)=0.5 v(xbpf.ng4)=0.5 v(xbpf.ng5)=0.5
+ v(xbpf.ng6)=0.5 v(xbpf.ng7)=0.5 v(xbpf.ng8)=0.5 v(xbpf.ng9)=0.5 v(xbpf.ng10)=0.5
+ v(xbpf.ng11)=0.5

.control
* kept in the constant plot across the analyses
let vt = 0
let leak_vn = 0
let leak_vp = 0
let ipark = 0
let jpark = 0
let ipull = 0
let jpull = 0
let g_vn = 0
let g_vp = 0
op
let vt = 1.380649e-23*(v(temperature) + 273.15)/1.602176634e-19
* current out of the block's port into the source's + side
let leak_vn = i(vvn)
let leak_vp = i(vvp)
let vg_vcm_mv = 1000*(v(xbpf.vg) - v(vcm))
let ipark = @m.xbpf.xpg.msky130_fd_pr__nfet_01v8[id]
let jpark = @m.xbpf.xpg.msky130_fd_pr__nfet_01v8[ibd]
let ipull = @m.xbpf.xpl3.msky130_fd_pr__nfet_01v8[id]
let jpull = @m.xbpf.xpl3.msky130_fd_pr__nfet_01v8[ibd]
echo "vg_vcm_mv = $&vg_vcm_mv"

* TRANSADMITTANCES AT 1 MHZ
alter vbpo acmag = 1
ac lin 1 1m 1m
let g_vn = real(i(vvn))
alter vbpo acmag = 0
alter vvp acmag = 1
ac lin 1 1m 1m
let g_vp = real(-i(vvp))

let stack_vn_fa = 1e15*g_vn*vt
let stack_vp_fa = 1e15*g_vp*vt
let leak_vn_fa = 1e15*leak_vn
let leak_vp_fa = 1e15*leak_vp
let ratio_vn = abs(leak_vn)/(g_vn*vt)
let ratio_vp = abs(leak_vp)/(g_vp*vt)
let ratio = ratio_vn
if ratio_vp > ratio_vn
  let ratio = ratio_vp
end
let park_pa = 1e12*(abs(ipark) + abs(jpark))
let pull_pa = 1e12*(abs(ipull) + abs(jpull))
echo "vg_park_pa = $&park_pa"
echo "pl_pull_pa = $&pull_pa"
if pull_pa > park_pa
  let park_pa = pull_pa
end
echo "stack_vn_fa = $&stack_vn_fa"
echo "stack_vp_fa = $&stack_vp_fa"
echo "leak_vn_fa = $&leak_vn_fa"
echo "leak_vp_fa = $&leak_vp_fa"
echo "ratio_vn = $&ratio_vn"
echo "ratio_vp = $&ratio_vp"
echo "leak_ratio = $&ratio"
echo "bias_switch_pa = $&park_pa"
.endc
.end
