VCO output buffer at 1.6 GHz: duty cycle, delay, supply current
.param fclk=1.6g period={1/fclk}
.csparam period={period} half={vdd/2} low={0.2*vdd} high={0.8*vdd}

* SUPPLIES
vring vddring 0 {vdd}
vbuf vddbuf 0 {vdd}
vdiv vdddiv 0 {vdd}
vtree vddtree 0 {vdd}

* RING NODE INVERTER STAND-IN
vclk clksrc 0 pulse(0 {vdd} 0 40p 40p {period/2-40p} {period})
rclk clksrc clkin 100
xring in clkin vddring 0 sg13g2_inv_2
cin in 0 8f  $ estimated wire load from the ring node

* BUFFER
xdut in out div vddbuf 0 pescal_vcobuf

* CLOCK TREE BUFFER
xtree tree out vddtree 0 sg13g2_buf_16
ctree tree 0 100f  $ estimated wire load of the clock tree

* DIVIDER
.include $ROOT/cells/pescal_div16.spice
vrst rstsrc 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
rrst rstsrc rstin 1k
xrstbuf rst rstin vdddiv 0 sg13g2_buf_2
xdivider div rst q vdddiv 0 pescal_div16
xpfd pfdin q vdddiv 0 sg13g2_inv_2  $ PFD input stand-in
xseq seqin q vdddiv 0 sg13g2_buf_2

.control
set num_threads=1
save in out div i(vbuf)
tran 1p 14n

* measured over ten periods after 5 ns
meas tran tin when v(in)=half rise=10
meas tran tin2 when v(in)=half rise=20
meas tran tinfall when v(in)=half fall=10
meas tran tinfallnext when v(in)=half fall=11
meas tran toutfall when v(out)=half fall=10
meas tran toutrise when v(out)=half rise=10
meas tran toutrise2 when v(out)=half rise=20
meas tran tdivrise when v(div)=half rise=10
meas tran tdivfall when v(div)=half fall=10
meas tran tdivrise2 when v(div)=half rise=20
meas tran inrise trig v(in) val=low rise=10 targ v(in) val=high rise=10
meas tran ibuf avg i(vbuf) from=tin to=tin2

* high time from the tenth rising edge to the next falling one
let cycle = (toutrise2 - toutrise)/10
let duty = (toutfall - toutrise)/cycle
if duty lt 0
  let duty = duty + 1
end
let duty = 100*duty
let cycle = (tdivrise2 - tdivrise)/10
let dutydiv = (tdivfall - tdivrise)/cycle
if dutydiv lt 0
  let dutydiv = dutydiv + 1
end
let dutydiv = 100*dutydiv
let dutyin = 100*(1 - (tinfallnext - tin)/((tin2 - tin)/10))
let tpd = 1e12*((toutfall - tin) + (toutrise - tinfall))/2
let idd = -1e6*ibuf
let inrise_ps = 1e12*inrise
echo "duty_pct = $&duty"
echo "div_duty_pct = $&dutydiv"
echo "tpd_ps = $&tpd"
echo "idd_ua = $&idd"
echo "in_rise_ps = $&inrise_ps"
echo "in_duty_pct = $&dutyin"
.endc
.end
