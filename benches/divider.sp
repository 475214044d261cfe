Divide-by-16 from the VCO buffer: ratio, reset latency, current, top frequency
.param fclk=1.6g hold=5n
.csparam half={vdd/2}

* SUPPLIES
vring vddring 0 {vdd}
vbuf vddbuf 0 {vdd}
vdiv vdddiv 0 {vdd}
vtree vddtree 0 {vdd}
vload vddload 0 {vdd}

* RING NODE INVERTER STAND-IN
vclk clksrc 0 pulse({vdd} 0 {hold} 40p 40p {0.5/fclk-40p} {1/fclk})
rclk clksrc clkin 100
xring in clkin vddring 0 sg13g2_inv_2
cin in 0 8f  $ estimated wire load from the ring node

* VCO BUFFER AND CLOCK TREE BUFFER
xbuf in out div vddbuf 0 pescal_vcobuf
xtree tree out vddtree 0 sg13g2_buf_16
ctree tree 0 100f  $ estimated wire load of the clock tree

* RESET FROM THE SEQUENCER BRIDGE BUFFER
* The clock is held with div high for the first 5 ns, then released in the low phase of div.
vrst rstsrc 0 pwl(0 {vdd} {hold+4/fclk} {vdd} {hold+4/fclk+50p} 0)
rrst rstsrc rstin 1k
xrstbuf rst rstin vddload 0 sg13g2_buf_2

* DIVIDER
.include $ROOT/cells/pescal_div16.spice
xdut div rst q vdddiv 0 pescal_div16
cq q 0 5f  $ estimated wire load to the PFD and the sequencer
xpfd pfdin q vddload 0 sg13g2_inv_2  $ PFD input stand-in
xseq seqin q vddload 0 sg13g2_buf_2

* Every stage starts with y low, the state that would turn its output on while the clock is stopped.
.ic v(xdut.xstage1.y)=0 v(xdut.xstage2.y)=0 v(xdut.xstage3.y)=0 v(xdut.xstage4.y)=0

.control
set num_threads=1
save div rst q i(vdiv)
* results live in the constant plot, which every later plot can see
let required = 1
let passing = 1
let fmax = 0

* REQUIRED RANGE
foreach freq 1.1e9 1.6e9 2.2e9
  alterparam fclk = $freq
  reset
  let period = 1/$freq
  let tstop = 5n + 110*period
  tran 10p $&tstop
  meas tran trst when v(rst)=half fall=1
  meas tran tq1 when v(q)=half rise=1
  meas tran tq2 when v(q)=half rise=2
  meas tran tq6 when v(q)=half rise=6
  let after2 = tq2
  meas tran tqfall when v(q)=half fall=1 td=$&after2
  meas tran iq avg i(vdiv) from=tq2 to=tq6
  let ratio = (tq6 - tq2)/4/period
  let high = (tqfall - tq2)/period
  let ok = (abs(ratio - 16) lt 0.05) * (abs(high - 8) lt 1)
  let mhz = floor($freq/1e6 + 0.5)
  echo "div_ok_$&mhz = $&ok"
  let required = required*ok
  if $freq eq 1.6e9
    meas tran qheld max v(q) from=0.5n to=5n
    let held = 1000*qheld
    echo "q_reset_mv = $&held"
    let cycles = (tq1 - trst)/period
    let idd = -1e6*iq
    echo "rst_cycles = $&cycles"
    echo "idd_ua = $&idd"
  end
end
echo "div_ok = $&required"

* SEARCH ABOVE THE RANGE
* Edges are counted from the vectors, since a broken divider leaves measures with nothing to find.
let fmax = 2.2*required
let passing = required
echo "search starts from $&passing"
foreach freq 2.6e9 3.0e9 3.5e9 4.0e9 5.0e9 6.0e9
  alterparam fclk = $freq
  reset
  let period = 1/$freq
  let tstop = 5n + 110*period
  tran 10p $&tstop
  let count = length(time)
  let counted = time[1,count-1] gt 5n + 10*period
  let qup = v(q)[1,count-1] gt half
  let qwas = v(q)[0,count-2] gt half
  let clkup = v(div)[1,count-1] gt half
  let clkwas = v(div)[0,count-2] gt half
  let qedges = mean((qup gt qwas)*counted)*(count-1)
  let clkedges = mean((clkup gt clkwas)*counted)*(count-1)
  let ok = (qedges ge 5)*(abs(qedges - clkedges/16) le 1)
  let passing = passing*ok
  if passing gt 0
    let fmax = $freq/1e9
  end
  let mhz = floor($freq/1e6 + 0.5)
  echo "search at $&mhz MHz: $&qedges q edges for $&clkedges clock edges"
end
echo "f_max_ghz = $&fmax"
.endc
.end
