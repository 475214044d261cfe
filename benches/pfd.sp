PFD reset pulse width and start pairing, loaded by the charge pumps

vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
vpfda vdda 0 {vdd}
vpfdb vddb 0 {vdd}
vpfdc vddc 0 {vdd}
vpfdd vddd 0 {vdd}
vpfde vdde 0 {vdd}

* CLOCK SOURCES
* 50 ps edges into kit inverters, so each pulse source is written inverted.
* ref edges at 5 ns + k 10 ns; fb edges 3 ns earlier (fbearly), 3 ns later (fblate),
* 30 ps later (fbnear), 30 ps earlier (fbahead) or 1 ns later (fbdiv, the divider's first
* edge after its release). rst is high until 20 ns.
vrefs refs 0 pulse({vdd} 0 5n 50p 50p 4.95n 10n)
vfbearlys fbearlys 0 pulse({vdd} 0 2n 50p 50p 4.95n 10n)
vfblates fblates 0 pulse({vdd} 0 8n 50p 50p 4.95n 10n)
vfbnears fbnears 0 pulse({vdd} 0 5.03n 50p 50p 4.95n 10n)
vfbaheads fbaheads 0 pulse({vdd} 0 4.97n 50p 50p 4.95n 10n)
vfbdivs fbdivs 0 pulse({vdd} 0 6n 50p 50p 4.95n 10n)
vrsts rsts 0 pwl(0 0 20n 0 20.05n {vdd})
xdrvrefa refa refs vdd 0 sg13g2_inv_1
xdrvrefb refb refs vdd 0 sg13g2_inv_1
xdrvrefc refc refs vdd 0 sg13g2_inv_1
xdrvrefd refd refs vdd 0 sg13g2_inv_1
xdrvrefe refe refs vdd 0 sg13g2_inv_1
xdrvfbearly fbearly fbearlys vdd 0 sg13g2_inv_1
xdrvfblate fblate fblates vdd 0 sg13g2_inv_1
xdrvfbnear fbnear fbnears vdd 0 sg13g2_inv_1
xdrvfbahead fbahead fbaheads vdd 0 sg13g2_inv_1
xdrvfbdiv fbdiv fbdivs vdd 0 sg13g2_inv_1
xdrvrst rst rsts vdd 0 sg13g2_inv_1

* DETECTORS
* a: fb first after reset, b: ref first after reset, c: ref leads by 30 ps, d: fb leads by 30 ps
xpfda refa fbearly rst upa upba dna dnba vdda 0 pescal_pfd
xpfdb refb fblate rst upb upbb dnb dnbb vddb 0 pescal_pfd
xpfdc refc fbnear rst upc upbc dnc dnbc vddc 0 pescal_pfd
xpfdd refd fbahead rst upd upbd dnd dnbd vddd 0 pescal_pfd
* e: the PLL's detector, ref leads by 1 ns from the first edge after reset
xpfde refe fbdiv rst upe upbe dne dnbe vdde 0 pescal_pfd_pll

* PUMPS AND FILTERS AS LOADS
* c drives the 20 uA pump as in the DLL, the others the 40 uA pump as in the PLL.
xcpa upa upba dna dnba outa biasa vdd 0 pescal_cp icp=40u
xcpb upb upbb dnb dnbb outb biasb vdd 0 pescal_cp icp=40u
xcpc upc upbc dnc dnbc outc biasc vdd 0 pescal_cp icp=20u
xcpd upd upbd dnd dnbd outd biasd vdd 0 pescal_cp icp=40u
xcpe upe upbe dne dnbe oute biase vdd 0 pescal_cp icp=40u
xlfa outa 0 vdd 0 pescal_dll_lf
xlfb outb 0 vdd 0 pescal_dll_lf
xlfc outc 0 vdd 0 pescal_dll_lf
xlfd outd 0 vdd 0 pescal_dll_lf
xlfe oute 0 vdd 0 pescal_dll_lf
.ic v(outa)={vdd/2} v(outb)={vdd/2} v(outc)={vdd/2} v(outd)={vdd/2} v(oute)={vdd/2}

.control
set num_threads=1
save half upa dna upb dnb upc dnc upd dnd upe dne outc outd i(vpfdc) i(vpfdd)
tran 2p 160n 0 10p

* RESET PULSE, REF LEADS 30 PS
meas tran c_up_rise when v(upc)=v(half) rise=1 from=144n
meas tran c_up_fall when v(upc)=v(half) fall=1 from=144n
meas tran c_dn_rise when v(dnc)=v(half) rise=1 from=144n
meas tran c_dn_fall when v(dnc)=v(half) fall=1 from=144n
let c_up_ps = (c_up_fall-c_up_rise)*1e12
let c_dn_ps = (c_dn_fall-c_dn_rise)*1e12

* RESET PULSE, FB LEADS 30 PS
meas tran d_up_rise when v(upd)=v(half) rise=1 from=144n
meas tran d_up_fall when v(upd)=v(half) fall=1 from=144n
meas tran d_dn_rise when v(dnd)=v(half) rise=1 from=144n
meas tran d_dn_fall when v(dnd)=v(half) fall=1 from=144n
let d_up_ps = (d_up_fall-d_up_rise)*1e12
let d_dn_ps = (d_dn_fall-d_dn_rise)*1e12

let reset_ps = c_dn_ps
if d_up_ps < reset_ps
  let reset_ps = d_up_ps
end
let lead_ref_ps = c_up_ps - c_dn_ps
let lead_fb_ps = d_dn_ps - d_up_ps
echo "up_ps_ref_leads = $&c_up_ps"
echo "dn_ps_ref_leads = $&c_dn_ps"
echo "up_ps_fb_leads = $&d_up_ps"
echo "dn_ps_fb_leads = $&d_dn_ps"
echo "lead_ps_ref_leads = $&lead_ref_ps"
echo "lead_ps_fb_leads = $&lead_fb_ps"
echo "reset_ps = $&reset_ps"

* START PAIRING, FB FIRST
* rst falls at 20 ns. The first fb edge (22 ns) must set dn until the ref edge at 25 ns,
* so dn is one reset pulse longer than 3 ns and up rises only at 25 ns.
meas tran a_dn_rise when v(dna)=v(half) rise=1 from=20n
meas tran a_dn_fall when v(dna)=v(half) fall=1 from=20n
meas tran a_up_rise when v(upa)=v(half) rise=1 from=20n
let a_extra = (a_dn_fall-a_dn_rise)*1e12 - reset_ps
let a_ok = 0
if a_dn_rise > 22n
  if a_dn_rise < 23n
    if abs(a_extra-3000) < 300
      if a_up_rise > a_dn_rise+2.5n
        let a_ok = 1
      end
    end
  end
end

* START PAIRING, REF FIRST
* The ref edge at 25 ns must be ignored; the fb edge at 28 ns pairs with the ref edge at 35 ns,
* so dn is one reset pulse longer than 7 ns and up stays low until 35 ns.
meas tran b_dn_rise when v(dnb)=v(half) rise=1 from=20n
meas tran b_dn_fall when v(dnb)=v(half) fall=1 from=20n
meas tran b_up_rise when v(upb)=v(half) rise=1 from=20n
let b_extra = (b_dn_fall-b_dn_rise)*1e12 - reset_ps
let b_ok = 0
if b_dn_rise > 28n
  if b_dn_rise < 29n
    if abs(b_extra-7000) < 300
      if b_up_rise > b_dn_rise+6.5n
        let b_ok = 1
      end
    end
  end
end
* START PAIRING, PLL DETECTOR
* The ref edge at 25 ns pairs with the divider's first edge at 26 ns: up for 1 ns plus the
* reset pulse, dn for the reset pulse alone. up must rise before the divider's edge, which
* leaves the detector's own delay (about 0.5 ns at ss) inside the window.
meas tran e_up_rise when v(upe)=v(half) rise=1 from=20n
meas tran e_up_fall when v(upe)=v(half) fall=1 from=20n
meas tran e_dn_rise when v(dne)=v(half) rise=1 from=20n
meas tran e_dn_fall when v(dne)=v(half) fall=1 from=20n
let e_up_ps = (e_up_fall-e_up_rise)*1e12
let e_dn_ps = (e_dn_fall-e_dn_rise)*1e12
let e_ok = 0
if e_up_rise > 25n
  if e_up_rise < 26n
    if abs(e_up_ps-e_dn_ps-1000) < 150
      let e_ok = 1
    end
  end
end
echo "pll_first_up_ps = $&e_up_ps"
echo "pll_first_dn_ps = $&e_dn_ps"
echo "pairing_pll = $&e_ok"

let pairing_ok = a_ok * b_ok * e_ok
echo "pairing_fb_first = $&a_ok"
echo "dn_extra_ps_fb_first = $&a_extra"
echo "pairing_ref_first = $&b_ok"
echo "dn_extra_ps_ref_first = $&b_extra"
echo "pairing_ok = $&pairing_ok"

* PUMP CHARGE PER CYCLE
* Six cycles into the 2 pF filters, after the dump nodes have recovered from the first
* comparison, which is a whole period long. 30 ps of lead is 0.6 fC at 20 uA and 1.2 fC at 40 uA.
meas tran c_start find v(outc) at=100n
meas tran c_end find v(outc) at=160n
meas tran d_start find v(outd) at=100n
meas tran d_end find v(outd) at=160n
let c_fc = (c_end-c_start)*2e-12/6*1e15
let d_fc = (d_end-d_start)*2e-12/6*1e15
echo "charge_fc_ref_leads_20u = $&c_fc"
echo "charge_fc_fb_leads_40u = $&d_fc"

* SUPPLY CURRENT
meas tran iddc avg i(vpfdc) from=140n to=160n
meas tran iddd avg i(vpfdd) from=140n to=160n
let idd_ua = -(iddc+iddd)*1e6
echo "idd_ua_two_pfds = $&idd_ua"
.endc
.end
