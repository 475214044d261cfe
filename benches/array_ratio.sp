array_ratio: line cell delay against the ring period, array alone at its own locked bias

* SUPPLY AND STIMULUS
Vdd vdd 0 {vdd}
Vsrc src 0 pulse(0 {vdd} 1n 50p 50p 20n 40n)
Rsrc src refin 50
Xrefbuf ref refin vdd 0 sg13g2_buf_2
Vc vcset 0 0.6
Rc vcset vctrl 10k
Ven enset 0 0
Xenbuf en enset vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST
* The ring's coarse and fine lines are tied to the ring diodes, as pescal_vcobias
* does with fast high and the fine lines at their centre.
Xarray ref tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 vctrl en ring vbn vbp vbn vbp vbn vbp vdd 0 pescal_array

* LOADS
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
Xlring lring ring vdd 0 sg13g2_inv_2

.option method=trap

.control
set num_threads=1
save v(ref) v(tap16) v(ring) v(vdd)

* LINE LOCK
* vctrl is bisected for a 10 ns line with the ring held off. A line that does not
* reach tap16 in the window counts as too slow.
let lo = 0
let hi = 0
let dlo = 0
let dhi = 100e-9
let count = 0
let vx = 0
let dl = 0
let vtop = 0
op
let half = v(vdd)/2
set vh = "$&half"
let hi = 2*half
while count < 11
  let vx = (lo + hi)/2
  alter vc dc = vx
  tran 20p 34n
  let dl = 100e-9
  meas tran vtop max v(tap16)
  if vtop > $vh
    meas tran dl trig v(ref) val=$vh rise=1 targ v(tap16) val=$vh rise=1
  end
  if dl > 10e-9
    let hi = vx
    let dhi = dl
  else
    let lo = vx
    let dlo = dl
  end
  let count = count + 1
end
let vlock = lo + (hi - lo)*(10e-9 - dlo)/(dhi - dlo)
set vlocks = "$&vlock"

alter vc dc = vlock
tran 20p 34n
meas tran dline trig v(ref) val=$vh rise=1 targ v(tap16) val=$vh rise=1
set dlines = "$&dline"

* RING AT THE SAME BIAS
* The window holds twelve periods down to 0.6 GHz: the extracted line locked at a
* weaker bias, where twenty nanoseconds held fewer.
alter ven dc = {vdd}
tran 2p 40n
meas tran tring trig v(ring) val=$vh rise=4 targ v(ring) val=$vh rise=12
let ratio = ($dlines/16)/(tring/8)
let ratio_err_pct = (ratio - 1)*100
let f_ghz = 8/tring/1e9
echo "vctrl_lock = $vlocks"
echo "f_ring_ghz = $&f_ghz"
echo "ratio = $&ratio"
echo "ratio_err_pct = $&ratio_err_pct"
.endc
.end
