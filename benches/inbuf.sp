Input buffer start-up after a supply ramp, with its input node started from a rail

* SUPPLY RAMP
* 0 to VDD in 100 ns, so the supply reaches 90% at 90 ns. The loads ramp on their own source.
vbuf vddbuf 0 pwl(0 0 100n {vdd})
vload vddload 0 pwl(0 0 100n {vdd})
vhalf half 0 {vdd/2}

* INPUT
* 100 MHz sine, 0.8 V peak-to-peak, centred on 0 V, behind 50 ohm
vsine sine 0 sin(0 0.4 100meg)
rsource sine in 50

xbuf in ref vddbuf 0 pescal_inbuf

* LOAD
* Two detectors, held in reset, and the sequencer's kit buffer. The wire estimate includes the
* delay line input.
cwire ref 0 30f  $ estimated wire load, delay line input included
xpfddll ref 0 vddload up1 upb1 dn1 dnb1 vddload 0 pescal_pfd
xpfdpll ref 0 vddload up2 upb2 dn2 dnb2 vddload 0 pescal_pfd_pll
xseqbuf seqref ref vddload 0 sg13g2_buf_2

* START STATE
.ic v(xbuf.gate)={inbuf_init*vdd}

.control
set num_threads=1
save ref half i(vbuf)
tran 50p 400n 0 50p

* SUPPLY CURRENT
* Averaged over the last ten reference periods
meas tran ibuf avg i(vbuf) from=300n to=400n
let idd_ua = -ibuf*1e6
echo "idd_ua = $&idd_ua"

* EDGE TIMES
linearize v(ref) v(half)
let level = v(ref)
let threshold = v(half)[0]
let times = time
let count = length(times)
let rises = vector(80)*0
let falls = vector(80)*0
let nrise = 0
let nfall = 0
let i = 1
while i < count
  let crossing = times[i-1] + (threshold-level[i-1])/(level[i]-level[i-1])*(times[i]-times[i-1])
  if level[i-1] < threshold
    if level[i] >= threshold
      if nrise < 80
        let rises[nrise] = crossing
        let nrise = nrise + 1
      end
    end
  end
  if level[i-1] >= threshold
    if level[i] < threshold
      if nfall < 80
        let falls[nfall] = crossing
        let nfall = nfall + 1
      end
    end
  end
  let i = i + 1
end

* FIRST RUN OF TEN CLEAN EDGES
* A clean edge starts a period within 2% of 10 ns with a duty cycle of 38% to 62%.
* Only edges after the supply reaches 90% (90 ns) count.
let start = 1
let run = 0
let dutysum = 0
let found = 0
let j = 0
let f = 0
while j < nrise - 1
  if found = 0
    let period = rises[j+1] - rises[j]
    while f < nfall - 1
      if falls[f] <= rises[j]
        let f = f + 1
      else
        break
      end
    end
    let duty = 0
    if falls[f] > rises[j]
      let duty = (falls[f] - rises[j])/period
    end
    let clean = 0
    if rises[j] >= 90n
      if abs(period - 10n) <= 0.2n
        if duty >= 0.38
          if duty <= 0.62
            let clean = 1
          end
        end
      end
    end
    if clean = 1
      if run = 0
        let start = rises[j]
        let dutysum = 0
      end
      let run = run + 1
      let dutysum = dutysum + duty
      if run = 10
        let found = 1
      end
    else
      let run = 0
    end
  end
  let j = j + 1
end

* Without a clean run, start lies outside the simulated time, this measure fails
* and t_start_ns, which uses it, is never printed.
if found = 0
  let start = 1
end
meas tran start_level find v(ref) at=$&start
let t_start_ns = (start - 90n)*1e9 + 0*start_level
let duty_start = dutysum*10
echo "t_start_ns = $&t_start_ns"
echo "duty_pct_start = $&duty_start"

* SETTLED DUTY CYCLE
* Mean over the last ten whole periods
let highsum = 0
let periods = 0
let j = nrise - 11
let f = 0
while j < nrise - 1
  while f < nfall - 1
    if falls[f] <= rises[j]
      let f = f + 1
    else
      break
    end
  end
  let highsum = highsum + falls[f] - rises[j]
  let periods = periods + 1
  let j = j + 1
end
let duty_pct = 100*highsum/(rises[nrise-1] - rises[nrise-11])
echo "duty_pct = $&duty_pct"
.endc
.end
