pnoise: free-running VCO phase noise at 1 MHz, an estimate from .noise at DC points

* SUPPLY AND STIMULUS
Vdd vdd 0 {vdd}
* The reference is a 100 MHz square wave with the input buffer's duty cycle (52%),
* through a kit buffer and the reference's estimated wire load.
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
Vfast fastset 0 0
Xfastbuf fast fastset vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST
* The four ring lines pass through 0 V sources. A small step on one of them gives
* that line's frequency gain, and vpnc and vppc are the noise inputs that give each
* stage's current gain at its held point.
Xarray ref tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 vctrl en ring vbn vbp anc apc anf apf vdd 0 pescal_array
Xbias vbp vbn vtune fast vbpc vbnc vbpf vbnf vdd 0 pescal_vcobias
Vpnc anc vbnc dc 0 ac 1
Vppc apc vbpc dc 0 ac 1
Vpnf anf vbnf dc 0
Vppf apf vbpf dc 0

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
* The ring drives the output buffer, as in pescal_top, and the buffer drives the clock tree's
* first buffer and the divider's clock. It replaced a kit inverter at the ring node, which
* moved the cell ratio by about 0.3% at tt.
Xvcobuf ring clk divclk vdd 0 pescal_vcobuf
Xclktree clktree clk vdd 0 sg13g2_buf_16
Xdivload divload divclk vdd 0 sg13g2_inv_2  $ stands in for the divider's first TSPC clock gates, about 7 fF

* RING NODES HELD
* Each ring node goes to its own source through 1 ohm for the noise runs and through
* 1 Tohm for the transients. A noise run holds one stage's output at mid-supply and
* its input at a rail, so that only one path of that stage conducts, as while its
* output crosses. The sensed current is in volts per ampere.
Rh1 xarray.r1 hs1 1e12
Vs1 hs1 hm1 0
Vm1 hm1 0 {vdd/2}
Hs1 is1 0 Vs1 1
Rh2 xarray.r2 hs2 1e12
Vs2 hs2 hm2 0
Vm2 hm2 0 {vdd/2}
Hs2 is2 0 Vs2 1
Rh3 xarray.r3 hs3 1e12
Vs3 hs3 hm3 0
Vm3 hm3 0 {vdd/2}
Hs3 is3 0 Vs3 1
Rh4 xarray.r4 hs4 1e12
Vs4 hs4 hm4 0
Vm4 hm4 0 {vdd/2}
Hs4 is4 0 Vs4 1
Rh5 xarray.r5 hs5 1e12
Vs5 hs5 hm5 0
Vm5 hm5 0 {vdd/2}
Hs5 is5 0 Vs5 1

* FREQUENCY FROM THE LINES
* Each line's frequency gain in GHz/V, set from the transients, so v(fsum) is the
* ring frequency deviation in GHz.
Eg1 g1 0 anc 0 1
Eg2 g2 g1 apc 0 1
Eg3 g3 g2 anf 0 1
Eg4 fsum g3 apf 0 1

* POLY RESISTOR NOISE CHECK
* A lone rhigh and a lone rppd against a plain resistor, each fed 10 nA
Irk 0 rk dc 10n ac 1
Xrk rk 0 0 rhigh w=0.5u l=340u
Irp 0 rp dc 10n ac 1
Xrp rp 0 0 rppd w=0.5u l=115u
Iplain 0 rplain dc 10n ac 1
Rplain rplain 0 1meg

.control
set num_threads=1
let fr = vector(9)
let dstep = 3m
let nstep = -3m
let k = 0
let tring = 0
let lo = 0
let hi = 0
let count = 0
let vx = 0
let dl = 0
let vlock = 0
let f_ring_ghz = 0
let gnc = 0
let gpc = 0
let gnf = 0
let gpf = 0
let srk = 0
let srp = 0
let splain = 0
let rhigh_noise_ratio = 0
let rppd_noise_ratio = 0
let supply = 0
let half = 0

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
let supply = 2*half

* FREQUENCY GAIN OF EACH LINE
* Central differences of 3 mV on one line at a time, ring free-running. Sixteen
* periods after the fourth fit in 26 ns down to 0.85 GHz. The ring is enabled 1 ns into each
* run, so it starts from its stopped state.
alter @ven[pulse] = [ 0 $vtops 1n 50p 50p 1 2 ]
while k < 9
  alter vpnc dc = 0
  alter vppc dc = 0
  alter vpnf dc = 0
  alter vppf dc = 0
  if k = 1
    alter vpnc dc = dstep
  end
  if k = 2
    alter vpnc dc = nstep
  end
  if k = 3
    alter vppc dc = dstep
  end
  if k = 4
    alter vppc dc = nstep
  end
  if k = 5
    alter vpnf dc = dstep
  end
  if k = 6
    alter vpnf dc = nstep
  end
  if k = 7
    alter vppf dc = dstep
  end
  if k = 8
    alter vppf dc = nstep
  end
  tran 2p 26n
  let tring = 0
  meas tran tring trig v(ring) val=$vh rise=4 targ v(ring) val=$vh rise=20
  let fr[k] = 16/tring/1e9
  destroy all
  let k = k + 1
end
alter vpnc dc = 0
alter vppc dc = 0
alter vpnf dc = 0
alter vppf dc = 0
let gnc = (fr[1] - fr[2])/(2*dstep)
let gpc = (fr[3] - fr[4])/(2*dstep)
let gnf = (fr[5] - fr[6])/(2*dstep)
let gpf = (fr[7] - fr[8])/(2*dstep)
let f_ring_ghz = fr[0]
print vlock landed f_ring_ghz gnc gpc gnf gpf > pnoise_gains.txt

* NOISE OF EACH STAGE
* A stage's own devices are read from its sensed current, with vpnc (NMOS path) or
* vppc (PMOS path) as input, which also gives that path's current gain. Stage one's
* input is node five. With every input at mid-supply instead, the switches set the
* current at ss_hot and the starving devices sit in triode.
alter @ven[pulse] = [ $vtops $vtops 1n 50p 50p 1 2 ]
alter rh1 = 1
alter rh2 = 1
alter rh3 = 1
alter rh4 = 1
alter rh5 = 1
listing e > pnoise_listing.txt
alter vm5 dc = supply
noise v(is1) vpnc lin 1 1e6 1e6 1
print all > pnoise_own_n1.txt
alter vm5 dc = 0
noise v(is1) vppc lin 1 1e6 1e6 1
print all > pnoise_own_p1.txt
alter vm5 dc = half
alter vm1 dc = supply
noise v(is2) vpnc lin 1 1e6 1e6 1
print all > pnoise_own_n2.txt
alter vm1 dc = 0
noise v(is2) vppc lin 1 1e6 1e6 1
print all > pnoise_own_p2.txt
alter vm1 dc = half
alter vm2 dc = supply
noise v(is3) vpnc lin 1 1e6 1e6 1
print all > pnoise_own_n3.txt
alter vm2 dc = 0
noise v(is3) vppc lin 1 1e6 1e6 1
print all > pnoise_own_p3.txt
alter vm2 dc = half
alter vm3 dc = supply
noise v(is4) vpnc lin 1 1e6 1e6 1
print all > pnoise_own_n4.txt
alter vm3 dc = 0
noise v(is4) vppc lin 1 1e6 1e6 1
print all > pnoise_own_p4.txt
alter vm3 dc = half
alter vm4 dc = supply
noise v(is5) vpnc lin 1 1e6 1e6 1
print all > pnoise_own_n5.txt
alter vm4 dc = 0
noise v(is5) vppc lin 1 1e6 1e6 1
print all > pnoise_own_p5.txt
alter vm4 dc = half

* NOISE OF THE BIAS LINES
* The bias devices are read from the line frequency sum, which counts a source on
* several lines coherently. All ring nodes are held at mid-supply.
alter eg1 gain = gnc
alter eg2 gain = gpc
alter eg3 gain = gnf
alter eg4 gain = gpf
op
print v(xarray.r1) v(xarray.r3) v(xarray.r5) v(anc) v(apc) v(anf) v(apf) > pnoise_op.txt
noise v(fsum) vpnc lin 1 1e6 1e6 1
print all > pnoise_bias.txt

* lone resistors: open-circuit noise over their own resistance, against the plain one
noise v(rk) irk lin 1 1e6 1e6 1
let srk = onoise_spectrum^2
noise v(rp) irp lin 1 1e6 1e6 1
let srp = onoise_spectrum^2
noise v(rplain) iplain lin 1 1e6 1e6 1
let splain = onoise_spectrum^2
op
let rhigh_noise_ratio = (srk/(v(rk)/10n))/(splain/(v(rplain)/10n))
let rppd_noise_ratio = (srp/(v(rp)/10n))/(splain/(v(rplain)/10n))
print rhigh_noise_ratio rppd_noise_ratio > pnoise_resistors.txt
echo "Phase noise at 1 MHz: an estimate from .noise at DC points, each stage output held at mid-supply"
.endc
.end
