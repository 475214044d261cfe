cellratio: line cell delay against ten ring stages at the locked bias, on steady reference edges

* SUPPLY AND STIMULUS
* The reference is a 100 MHz square wave with the input buffer's duty cycle (52%),
* through a kit buffer and the reference's estimated wire load.
Vdd vdd 0 {vdd}
Vsrc src 0 pulse(0 {vdd} 2n 70p 70p 5.13n 10n)
Rsrc src refin 50
Xrefbuf ref refin vdd 0 sg13g2_buf_2
Cref ref 0 30f
Vc vcset 0 0.6
Rc vcset vctrl 10k
Vtn vtset 0 {vdd/2}
Rtn vtset vtune 10k
Ven enset 0 pulse(0 0 1n 50p 50p 1 2)
Xenbuf en enset vdd 0 sg13g2_buf_1
Vfast fastset 0 {vdd}
Xfastbuf fast fastset vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST
Xarray ref tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 vctrl en ring vbn vbp vbnc vbpc vbnf vbpf vdd 0 pescal_array
Xbias vbp vbn vtune fast vbpc vbnc vbpf vbnf vdd 0 pescal_vcobias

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
* Trap at reltol 1e-4 is the accurate setting for a free-running ring; gear damps it.
.option method=trap

.control
set num_threads=1
save v(ref) v(tap16) v(ring) v(vdd)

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

* RING AT THE SAME BIAS
* The window holds twelve periods down to 0.6 GHz.
alter @ven[pulse] = [ 0 $vtops 1n 50p 50p 1 2 ]
tran 5p 30n
meas tran tring trig v(ring) val=$vh rise=4 targ v(ring) val=$vh rise=16
let ratio = (10e-9/16)/(tring/12)
let ratio_err_pct = (ratio - 1)*100
let f_ghz = 12/tring/1e9
echo "vctrl_lock = $vlocks"
echo "line_gain_ns_per_v = $gains"
echo "f_ring_ghz = $&f_ghz"
if landed
  echo "ratio = $&ratio"
  echo "ratio_err_pct = $&ratio_err_pct"
end
.endc
.end
