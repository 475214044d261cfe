PLL loop filter: impedance from cp, preset and release
.param r1=12k c1=13p c2=0.2p r3=10k c3=0.2p
.csparam r1={r1} c1={c1} c2={c2} r3={r3} c3={c3} half={vdd/2}

* SUPPLIES
* The filter's own supply ramps up at power-up so that every node starts at 0 V.
vlf vddlf 0 dc {vdd} pwl(0 0 10n {vdd})
vlogic vddlogic 0 dc {vdd} pwl(0 0 10n {vdd})
vload vddload 0 dc {vdd} pwl(0 0 10n {vdd})

* RESET FROM THE SEQUENCER BRIDGE BUFFER
vrst rstsrc 0 dc 0 pwl(0 0 10n {vdd} 170n {vdd} 170.05n 0)
rrst rstsrc rstin 1k
xrstbuf rst rstin vddlogic 0 sg13g2_buf_2

* FILTER
xdut cp vtune rst vddlf 0 pescal_pll_lf

* PUMP OUTPUT, SWITCHES OFF
xpumpp cp vddload vddload vddload sg13_lv_pmos w=1u l=0.13u ng=1
xpumpn cp 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

* FINE V-TO-I INPUT STAND-IN
xvtop vi vtune vddload vddload sg13_lv_pmos w=4u l=0.5u ng=2
xvtod vi vi 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* AC PROBE
iprobe 0 cp dc 0 ac 1

* THERMAL NOISE REFERENCE
* An ideal 1 kohm resistor gives 4kT at the corner's temperature.
rreference nref 0 1k
ireference 0 nref dc 0 ac 1

.control
set num_threads=1

* Thermal noise at vtune against ideal R1 and R3, to show that the rppd models are noisy.
noise v(nref) ireference dec 10 100k 100meg
let kt4 = mean(noise1.onoise_spectrum^2)/1k
noise v(vtune) iprobe dec 10 100k 100meg
setplot noise3
let s = j(2*pi*frequency)
let zc1 = 1/(s*c1)
let zc2 = 1/(s*c2)
let zc3 = 1/(s*c3)
let zbranch1 = r1 + zc1
let zbranch3 = r3 + zc3
let zother1 = 1/(1/zc2 + 1/zbranch3)
let from1 = (zother1/(zother1 + zbranch1))*(zc3/zbranch3)
let zother3 = 1/(1/zc2 + 1/zbranch1)
let from3 = zc3/(zother3 + zbranch3)
let expected = noise2.kt4*(r1*mag(from1)^2 + r3*mag(from3)^2)
let ratio = onoise_spectrum^2/expected
let n1m = ratio[10]
let n10m = ratio[20]
let f1m = frequency[10]
let f10m = frequency[20]
echo "noise ratio at $&f1m and $&f10m Hz"
echo "noise_ratio_1m = $&n1m"
echo "noise_ratio_10m = $&n10m"

save cp vtune xdut.mid i(vlf)

ac dec 20 10k 1g
let s = j(2*pi*frequency)
let zc1 = 1/(s*c1)
let zc3 = 1/(s*c3)
let zideal = 1/(s*c2 + 1/(r1 + zc1) + 1/(r3 + zc3))
let err = 100*mag(v(cp) - zideal)/mag(zideal)
meas ac e100k find err at=100k
meas ac e1m find err at=1meg
meas ac e4m find err at=4meg
meas ac e20m find err at=20meg
let z_err = max(max(e100k, e1m), max(e4m, e20m))
echo "z_err_pct = $&z_err"

tran 20p 300n
* rst falls at 170 ns, 160 ns after the supply ramp
meas tran vcp find v(cp) at=169n
meas tran vmid find v(xdut.mid) at=169n
meas tran vtn find v(vtune) at=169n
meas tran vtuneafter find v(vtune) at=200n
meas tran idd avg i(vlf) from=250n to=300n
let preset_err = 1000*max(max(abs(vcp - half), abs(vmid - half)), abs(vtn - half))
let step = 1000*abs(vtuneafter - vtn)
let idd_na = -1e9*idd
echo "preset_err_mv = $&preset_err"
echo "release_step_mv = $&step"
echo "idd_released_na = $&idd_na"
.endc
.end
