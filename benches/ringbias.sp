ringbias: fine lines against vtune at the locked bias, fine-to-coarse current and the bias current

* SUPPLY AND STIMULUS
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
* The reference is a 100 MHz square wave with the input buffer's duty cycle (52%),
* through a kit buffer and the reference's estimated wire load.
Vsrc src 0 pulse(0 {vdd} 2n 70p 70p 5.13n 10n)
Rsrc src refin 50
Xrefbuf ref refin vdd 0 sg13g2_buf_2
Cref ref 0 30f
Vc vcset 0 0.6
Rc vcset vctrl 10k
Vtn vtset 0 {vdd/2} ac 1
Rtn vtset vtune 10k
Ven enset 0 0
Xenbuf en enset vdd 0 sg13g2_buf_1
Vfast fastset 0 0
Xfastbuf fast fastset vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST
* pescal_vcobias has its own supply source, so that its current is read alone.
Xarray ref tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 vctrl en ring vbn vbp vbnc vbpc vbnf vbpf vdd 0 pescal_array
Xbias vbp vbn vtune fast vbpc vbnc vbpf vbnf vddb 0 pescal_vcobias

* UNIT PROBES
* One ring unit on each line, drains held at mid-supply, so the fine and coarse units are
* compared at the same drain voltage as in a ring stage.
Vpnc pnc 0 {vdd/2}
Xpnc pnc vbnc 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
Vpnf pnf 0 {vdd/2}
Xpnf pnf vbnf 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
Vppc ppc 0 {vdd/2}
Xppc ppc vbpc vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
Vppf ppf 0 {vdd/2}
Xppf ppf vbpf vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1

* LOADS
* Taps 1 to 15 go to the sequencer's flops and tap16 to the PFD. Kit inverters stand in
* for those inputs.
Xl1 l1 tap1 vdd 0 sg13g2_inv_1
Xl2 l2 tap2 vdd 0 sg13g2_inv_1
Xl3 l3 tap3 vdd 0 sg13g2_inv_1
Xl4 l4 tap4 vdd 0 sg13g2_inv_1
Xl5 l5 tap5 vdd 0 sg13g2_inv_1
Xl6 l6 tap6 vdd 0 sg13g2_inv_1
Xl7 l7 tap7 vdd 0 sg13g2_inv_1
Xl8 l8 tap8 vdd 0 sg13g2_inv_1
Xl9 l9 tap9 vdd 0 sg13g2_inv_1
Xl10 l10 tap10 vdd 0 sg13g2_inv_1
Xl11 l11 tap11 vdd 0 sg13g2_inv_1
Xl12 l12 tap12 vdd 0 sg13g2_inv_1
Xl13 l13 tap13 vdd 0 sg13g2_inv_1
Xl14 l14 tap14 vdd 0 sg13g2_inv_1
Xl15 l15 tap15 vdd 0 sg13g2_inv_1
Xl16 l16 tap16 vdd 0 sg13g2_inv_1
* The ring drives the output buffer, as in pescal_top, and the buffer drives the clock tree's
* first buffer and the divider's clock. It replaced a kit inverter at the ring node, which
* moved the cell ratio by about 0.3% at tt.
Xvcobuf ring clk divclk vdd 0 pescal_vcobuf
Xclktree clktree clk vdd 0 sg13g2_buf_16
Xdivload divload divclk vdd 0 sg13g2_inv_2  $ stands in for the divider's first TSPC clock gates, about 7 fF

* INTEGRATION
.option method=trap

.control
set num_threads=1
save v(ref) v(tap16) v(vdd) v(vtset) v(vtune) v(vbnf) v(vbpf) i(vpnc) i(vpnf) i(vppc) i(vppf) i(vddb)

* LINE LOCK
* vctrl is searched for a 10 ns line (ref to tap16) on the ninth reference edge, once the
* line runs in the steady state that the DLL holds. Halving finds a bracket with a delay
* on both sides, then false position (Illinois) closes it to 2 ps. The ring is held off
* meanwhile. A line that has not passed its ninth edge in the window counts as too slow.
* Steps of at most 50 ps put the ninth-edge delay within 1.2 ps of 20 ps steps at tt.
let lo = 0
let hi = 0
let flo = 0
let fhi = 0
let havelo = 0
let havehi = 0
let side = 0
let count = 0
let vx = 0
let vprev = 0
let dprev = 0
let gain = 0
let dl = 0
let tr = 0
let t16 = 0
let landed = 0
op
let half = v(vdd)/2
set vh = "$&half"
let hi = 2*half
set vtops = "$&hi"
while count < 14
  if havelo and havehi
    let vx = lo - flo*(hi - lo)/(fhi - flo)
  else
    let vx = (lo + hi)/2
  end
  alter vc dc = vx
  tran 50p 104n
  let tr = 0
  let t16 = 0
  meas tran tr when v(ref)=$vh rise=9
  meas tran t16 when v(tap16)=$vh rise=9
  let dl = 100e-9
  if t16 > tr
    let dl = t16 - tr
  end
  destroy all
  if count gt 0 and dl lt 50e-9 and dprev lt 50e-9
    let gain = (dl - dprev)/(vx - vprev)*1e9
  end
  let vprev = vx
  let dprev = dl
  if abs(dl - 10e-9) lt 2e-12
    let landed = 1
    break
  end
  if dl > 10e-9
    let hi = vx
    let fhi = dl - 10e-9
    let havehi = dl lt 50e-9
    if side > 0
      let flo = flo/2
    end
    let side = 1
  else
    let lo = vx
    let flo = dl - 10e-9
    let havelo = 1
    if side < 0
      let fhi = fhi/2
    end
    let side = -1
  end
  let count = count + 1
end
if landed
  let vlock = vx
else
  let vlock = lo - flo*(hi - lo)/(fhi - flo)
  if havelo and havehi
    let landed = abs(hi - lo) lt 5e-3
  end
end
if landed eq 0
  echo "line lock: no 10 ns point between vctrl = 0 and VDD (last step $&vx V, $&dl s)"
end
set vlocks = "$&vlock"
set gains = "$&gain"
alter vc dc = vlock

* BIAS AT MID VTUNE
* The ring is enabled, so every stage's gates load the lines. Its DC point has every
* node near mid-supply.
alter ven dc = $vtops
op
let ratio_n = i(vpnf)/i(vpnc)
let ratio_p = i(vppf)/i(vppc)
let fine_ratio_err_pct = abs(ratio_n - 1)*100
let vcobias_ua = -i(vddb)*1e6
set rns = "$&ratio_n"
set rps = "$&ratio_p"
set errs = "$&fine_ratio_err_pct"
set ibs = "$&vcobias_ua"

* FINE LINES AGAINST VTUNE
* vbpf falls as vtune rises, so its lag is read from its inverse.
ac dec 20 1e3 1e8
let hn = v(vbnf)/v(vtune)
let hp = -v(vbpf)/v(vtune)
let phn = 180/pi*cph(hn)
let php = 180/pi*cph(hp)
let mn = mag(hn)
let mp = mag(hp)
meas ac phn5 find phn at=5e6
meas ac php5 find php at=5e6
meas ac mn5 find mn at=5e6
meas ac mp5 find mp at=5e6
meas ac mnlo find mn at=1e3
meas ac mplo find mp at=1e3
let lag_n_deg = -phn5
let lag_p_deg = -php5
let flat_n = mn5/mnlo
let flat_p = mp5/mplo

* vtune's load on the PLL filter, from the current through Rtn
let yin = (v(vtset) - v(vtune))/10e3/v(vtune)
let cin = imag(yin)/(2*pi*frequency)
meas ac cin5 find cin at=5e6
let vtune_cin_ff = cin5*1e15

echo "vctrl_lock = $vlocks"
echo "fine_coarse_ratio_n = $rns"
echo "fine_coarse_ratio_p = $rps"
echo "fine_ratio_err_pct = $errs"
echo "vcobias_ua = $ibs"
echo "vbnf_gain_1k = $&mnlo"
echo "vbpf_gain_1k = $&mplo"
echo "vbnf_lag_5m_deg = $&lag_n_deg"
echo "vbpf_lag_5m_deg = $&lag_p_deg"
echo "vbnf_flat_5m = $&flat_n"
echo "vbpf_flat_5m = $&flat_p"
echo "vtune_cin_ff = $&vtune_cin_ff"
.endc
.end
