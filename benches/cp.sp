Charge pump currents at the output compliance ends, 20 uA and 40 uA pumps and the DLL's copy pump

* SUPPLIES
vdd vdd 0 {vdd}
vidle20 vidle20 0 {vdd}
vidle40 vidle40 0 {vdd}
vlogic vlogic 0 {vdd}

* SWITCH DRIVERS
* Static levels reach the switch gates through kit inverters, so the gates see real drive.
vhigh hi 0 {vdd}
vlow lo 0 0
xdrvh on lo vlogic 0 sg13g2_inv_1
xdrvl off hi vlogic 0 sg13g2_inv_1

* OUTPUT LEVELS
vlo20up o20ul 0 0.2
vmid20up o20um 0 {vdd/2}
vhi20up o20uh 0 {vdd-0.2}
vlo20dn o20dl 0 0.2
vmid20dn o20dm 0 {vdd/2}
vhi20dn o20dh 0 {vdd-0.2}
vlo40up o40ul 0 0.2
vmid40up o40um 0 {vdd/2}
vhi40up o40uh 0 {vdd-0.2}
vlo40dn o40dl 0 0.2
vmid40dn o40dm 0 {vdd/2}
vhi40dn o40dh 0 {vdd-0.2}
vidleout20 o20i 0 {vdd/2}
vidleout40 o40i 0 {vdd/2}

* PUMPS WITH UP ASSERTED
xu20l on off off on o20ul b1 vdd 0 pescal_cp icp=20u
xu20m on off off on o20um b2 vdd 0 pescal_cp icp=20u
xu20h on off off on o20uh b3 vdd 0 pescal_cp icp=20u
xu40l on off off on o40ul b4 vdd 0 pescal_cp icp=40u
xu40m on off off on o40um b5 vdd 0 pescal_cp icp=40u
xu40h on off off on o40uh b6 vdd 0 pescal_cp icp=40u

* PUMPS WITH DN ASSERTED
xd20l off on on off o20dl b7 vdd 0 pescal_cp icp=20u
xd20m off on on off o20dm b8 vdd 0 pescal_cp icp=20u
xd20h off on on off o20dh b9 vdd 0 pescal_cp icp=20u
xd40l off on on off o40dl b10 vdd 0 pescal_cp icp=40u
xd40m off on on off o40dm b11 vdd 0 pescal_cp icp=40u
xd40h off on on off o40dh b12 vdd 0 pescal_cp icp=40u

* IDLE PUMPS ON THEIR OWN SUPPLY
xi20 off on off on o20i b13 vidle20 0 pescal_cp icp=20u
xi40 off on off on o40i b14 vidle40 0 pescal_cp icp=40u

* START-UP FROM A SUPPLY RAMP
* A 20 uA pump with up asserted comes up with its supply and its drivers in 50 ns. Its output
* follows half the supply, the filter's level, as the ramp goes.
vramp vramp 0 pwl(0 0 50n {vdd})
vrampout rampout 0 pwl(0 0 50n {vdd/2})
xrampdrvh rampon lo vramp 0 sg13g2_inv_1
xrampdrvl rampoff rampon vramp 0 sg13g2_inv_1
xramp rampon rampoff rampoff rampon rampout b15 vramp 0 pescal_cp icp=20u

.param copy_ratio=0.5  $ as in pescal_dll

* UNIT CURRENT FOR THE COPY PUMP
* A copy of the array's ring-copy V-to-I and NMOS diode (XRR, XMVR, XMBR, XMDNR) with its vctrl on
* the pump's output, as in the DLL. The unit current is read at the diode's drain.
.subckt cp_unit vctrl vbn diode vdd vss
xres vdd source vss rppd w=2u l=12.2u
xvtoi vbn vctrl source source sg13_lv_pmos w=32u l=1u ng=16
xbleed vbn vss vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1
xdiode diode vbn diodemid vss sg13_lv_nmos w=4u l=0.5u ng=2
xdiode2 diodemid vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2
.ends

* COPY PUMPS, UP AND DN ASSERTED
vcopylou colu 0 0.2
vcopymidu comu 0 {vdd/2}
vcopyhiu cohu 0 {vdd-0.2}
vcopylod cold 0 0.2
vcopymidd comd 0 {vdd/2}
vcopyhid cohd 0 {vdd-0.2}
vunitlo vbnlo ulo 0
vunitmid vbnmid umid 0
vunithi vbnhi uhi 0
xunitlo colu vbnlo ulo vdd 0 cp_unit
xunitmid comu vbnmid umid vdd 0 cp_unit
xunithi cohu vbnhi uhi vdd 0 cp_unit
xcopylou on off off on colu vbnlo vdd 0 pescal_cp_copy ratio={copy_ratio} copies=1
xcopymidu on off off on comu vbnmid vdd 0 pescal_cp_copy ratio={copy_ratio} copies=1
xcopyhiu on off off on cohu vbnhi vdd 0 pescal_cp_copy ratio={copy_ratio} copies=1
xcopylod off on on off cold vbnlo vdd 0 pescal_cp_copy ratio={copy_ratio} copies=1
xcopymidd off on on off comd vbnmid vdd 0 pescal_cp_copy ratio={copy_ratio} copies=1
xcopyhid off on on off cohd vbnhi vdd 0 pescal_cp_copy ratio={copy_ratio} copies=1

* IDLE COPY PUMP ON ITS OWN SUPPLY
vidlecopy vidlecopy 0 {vdd}
vidleoutcopy coi 0 {vdd/2}
xcopyidle off on off on coi vbnmid vidlecopy 0 pescal_cp_copy ratio={copy_ratio} copies=1

* COPY PUMP FROM A SUPPLY RAMP
* As the 20 uA pump above, with its unit copy on the same ramp. After power-up dll_rst holds vctrl
* at a quarter of VDD, so vctrl and the output follow that level here. The 2 pF on vbn is the coarse NMOS
* filter, which the bypass ties to vbn while fast is high.
vcopyrampout copyout 0 pwl(0 0 50n {vdd/4})
vunitramp vbnramp uramp 0
xunitramp copyout vbnramp uramp vramp 0 cp_unit
xfilterramp vbnramp 0 cap_cmim w=36.5u l=36.5u
xcopyramp rampon rampoff rampoff rampon copyout vbnramp vramp 0 pescal_cp_copy ratio={copy_ratio} copies=1

* COPY PUMP AFTER A STEP OF VCTRL
* vctrl leaves the reset level as the DLL starts, and the unit current falls about three times. The
* source and the sink must follow it together, or the difference drains the dump node.
vstep vstep 0 pwl(0 0 20n 0 50n {vdd/2})
vstepup stepup vstep 0
vstepdn stepdn vstep 0
xunitstep vstep vbnstep vbnstep vdd 0 cp_unit
xfilterstep vbnstep 0 cap_cmim w=36.5u l=36.5u
xstepup on off off on stepup vbnstep vdd 0 pescal_cp_copy ratio={copy_ratio} copies=1
xstepdn off on on off stepdn vbnstep vdd 0 pescal_cp_copy ratio={copy_ratio} copies=1

.control
set num_threads=1
op

* current into out is positive for up, out of out for dn
let iu20l = i(vlo20up)*1e6
let iu20m = i(vmid20up)*1e6
let iu20h = i(vhi20up)*1e6
let id20l = -i(vlo20dn)*1e6
let id20m = -i(vmid20dn)*1e6
let id20h = -i(vhi20dn)*1e6
let iu40l = i(vlo40up)*1e6
let iu40m = i(vmid40up)*1e6
let iu40h = i(vhi40up)*1e6
let id40l = -i(vlo40dn)*1e6
let id40m = -i(vmid40dn)*1e6
let id40h = -i(vhi40dn)*1e6

let mm20l = 200*(iu20l-id20l)/(iu20l+id20l)
let mm20m = 200*(iu20m-id20m)/(iu20m+id20m)
let mm20h = 200*(iu20h-id20h)/(iu20h+id20h)
let mm40l = 200*(iu40l-id40l)/(iu40l+id40l)
let mm40m = 200*(iu40m-id40m)/(iu40m+id40m)
let mm40h = 200*(iu40h-id40h)/(iu40h+id40h)
let mmabs = unitvec(6)
let mmabs[0] = abs(mm20l)
let mmabs[1] = abs(mm20m)
let mmabs[2] = abs(mm20h)
let mmabs[3] = abs(mm40l)
let mmabs[4] = abs(mm40m)
let mmabs[5] = abs(mm40h)
let worst = vecmax(mmabs)

echo "iup_ua_20u_lo = $&iu20l"
echo "iup_ua_20u_mid = $&iu20m"
echo "iup_ua_20u_hi = $&iu20h"
echo "idn_ua_20u_lo = $&id20l"
echo "idn_ua_20u_mid = $&id20m"
echo "idn_ua_20u_hi = $&id20h"
echo "mismatch_pct_20u_lo = $&mm20l"
echo "mismatch_pct_20u_mid = $&mm20m"
echo "mismatch_pct_20u_hi = $&mm20h"
echo "iup_ua_40u_lo = $&iu40l"
echo "iup_ua_40u_mid = $&iu40m"
echo "iup_ua_40u_hi = $&iu40h"
echo "idn_ua_40u_lo = $&id40l"
echo "idn_ua_40u_mid = $&id40m"
echo "idn_ua_40u_hi = $&id40h"
echo "mismatch_pct_40u_lo = $&mm40l"
echo "mismatch_pct_40u_mid = $&mm40m"
echo "mismatch_pct_40u_hi = $&mm40h"
echo "mismatch_pct = $&worst"

let idd20 = -i(vidle20)*1e6
let idd40 = -i(vidle40)*1e6
echo "idd_ua_20u = $&idd20"
echo "idd_ua_40u = $&idd40"
let vb = v(b13)
echo "ibias_v = $&vb"

* copy pump against its unit current, vctrl at the output level
let unitlo = i(vunitlo)*1e6
let unitmid = i(vunitmid)*1e6
let unithi = i(vunithi)*1e6
let cu_lo = i(vcopylou)*1e6
let cu_mid = i(vcopymidu)*1e6
let cu_hi = i(vcopyhiu)*1e6
let cd_lo = -i(vcopylod)*1e6
let cd_mid = -i(vcopymidd)*1e6
let cd_hi = -i(vcopyhid)*1e6
let ru_lo = cu_lo/unitlo
let ru_mid = cu_mid/unitmid
let ru_hi = cu_hi/unithi
let rd_lo = cd_lo/unitlo
let rd_mid = cd_mid/unitmid
let rd_hi = cd_hi/unithi
echo "unit_ua_lo = $&unitlo"
echo "unit_ua_mid = $&unitmid"
echo "unit_ua_hi = $&unithi"
echo "copy_iup_ua_lo = $&cu_lo"
echo "copy_iup_ua_mid = $&cu_mid"
echo "copy_idn_ua_mid = $&cd_mid"
echo "copy_up_ratio_lo = $&ru_lo"
echo "copy_up_ratio_mid = $&ru_mid"
echo "copy_up_ratio_hi = $&ru_hi"
echo "copy_dn_ratio_lo = $&rd_lo"
echo "copy_dn_ratio_mid = $&rd_mid"
echo "copy_dn_ratio_hi = $&rd_hi"
let iddcopy = -i(vidlecopy)*1e6
echo "idd_ua_copy_mid = $&iddcopy"

* up current 100 ns and 200 ns after the supply reaches 90%, against the settled pump at the same level
set upref = $&iu20m
set copyref = $&cu_lo
save vrampout#branch vcopyrampout#branch vstepup#branch vstepdn#branch
tran 0.1n 250n
meas tran start_a find i(vrampout) at=145n
meas tran settle_a find i(vrampout) at=245n
let start_ua = start_a*1e6
let start_pct = 100*start_ua/$upref
let settle_pct = 100*settle_a*1e6/$upref
echo "start_ua = $&start_ua"
echo "start_pct = $&start_pct"
echo "settle_pct = $&settle_pct"
meas tran copy_start_a find i(vcopyrampout) at=145n
meas tran copy_settle_a find i(vcopyrampout) at=245n
let copy_start_pct = 100*copy_start_a*1e6/$copyref
let copy_settle_pct = 100*copy_settle_a*1e6/$copyref
echo "copy_start_pct = $&copy_start_pct"
echo "copy_settle_pct = $&copy_settle_pct"

* up against dn current 100 and 200 ns after the step starts
meas tran step_up1 find i(vstepup) at=120n
meas tran step_dn1 find i(vstepdn) at=120n
meas tran step_up2 find i(vstepup) at=220n
meas tran step_dn2 find i(vstepdn) at=220n
let step_mm1 = 200*(step_up1+step_dn1)/(step_up1-step_dn1)
let step_mm2 = 200*(step_up2+step_dn2)/(step_up2-step_dn2)
echo "copy_step_mismatch_pct_100 = $&step_mm1"
echo "copy_step_mismatch_pct_200 = $&step_mm2"
.endc
.end
