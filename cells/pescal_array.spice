* LINE CELL
* One unit, with dummies for 11.5 more units on every node. A ring stage is ten units,
* so every node of a line cell carries 1.25 times a ring stage's charge at a tenth of its
* current. On steady reference edges a line cell with dummies for nine units delayed only
* 0.82 to 0.83 times ten ring stages at every corner (its nodes finish their swing between
* edges, a ring's never do), and the extra charge puts that constant ratio near 1. The
* count is the one design constant of that ratio: eleven units gave 0.955 to 0.978 over the
* corners with the ring's own bias, 11.5 units 0.985 to 1.012 (cellratio testbench).
.subckt pescal_array_cell in out tap vbp vbn vbpc vbnc vdd vss
XMPS np vbp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1         $ L 0.5u for matching, flicker and rout
XMPW out in np vdd sg13_lv_pmos w=0.68u l=0.13u ng=1      $ short switch, 2.25 times minimum
XMNW out in nn vss sg13_lv_nmos w=0.34u l=0.13u ng=1      $ short switch, P/N 2
XMNS nn vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1         $ L 0.5u for matching, flicker and rout
XMTN tap out vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1    $ 1x tap inverter, minimum size
XMTP tap out vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1    $ minimum size

* internal nodes
XDPJ np vdd vdd vdd sg13_lv_pmos w=28.75u l=0.5u ng=11     $ half of 11.5 starving drains, gate off
XDPC np vbp np vdd sg13_lv_pmos w=14.38u l=0.5u ng=11     $ channel charge of 11.5 starving units
XDPS np vdd vdd vdd sg13_lv_pmos w=7.82u l=0.13u ng=11    $ 11.5 switch sources, gate off
XDNJ nn vss vss vss sg13_lv_nmos w=11.5u l=0.5u ng=11       $ as on np
XDNC nn vbn nn vss sg13_lv_nmos w=5.75u l=0.5u ng=11       $ quarter width matched the triode charge
XDNS nn vss vss vss sg13_lv_nmos w=3.91u l=0.13u ng=11    $ 11.5 switch sources, gate off
Cwp np vss 4.8f                                           $ estimated wire load, 1.2 times a stage's
Cwn nn vss 4.8f

* output node
XDPO out vdd vdd vdd sg13_lv_pmos w=7.82u l=0.13u ng=11   $ 11.5 switch drains, gate off
XDNO out vss vss vss sg13_lv_nmos w=3.91u l=0.13u ng=11   $ 11.5 switch drains, gate off
XDPG vdd out vdd vdd sg13_lv_pmos w=7.82u l=0.13u ng=11   $ gates of 11.5 next switches
XDNG vss out vss vss sg13_lv_nmos w=3.91u l=0.13u ng=11   $ gates of 11.5 next switches
Cw out vss 3.6f                                           $ estimated wire load, 1.2 times a stage's
.ends pescal_array_cell

* RING STAGE
* Ten units in parallel. Five starving units a side sit on the coarse lines, five
* on the fine lines. The NMOS gates come in as ports so that stage one can be gated.
* The wire loads are the layout's budget: 8 fF on every output, as in a long band,
* held the ring to 1.66 GHz at ss_cold with every starving unit fully on.
.subckt pescal_array_stage in out tap vbpc vbpf gnc gnf vdd vss
XMPC np vbpc vdd vdd sg13_lv_pmos w=25u l=0.5u ng=5       $ five units, 5u each for speed at ss
XMPF np vbpf vdd vdd sg13_lv_pmos w=25u l=0.5u ng=5       $ five fine units
XMPW out in np vdd sg13_lv_pmos w=6.8u l=0.13u ng=10      $ ten 0.68u switches
XMNW out in nn vss sg13_lv_nmos w=3.4u l=0.13u ng=10      $ ten 0.34u switches
XMNC nn gnc vss vss sg13_lv_nmos w=10u l=0.5u ng=5        $ five units, 2u each for speed at ss
XMNF nn gnf vss vss sg13_lv_nmos w=10u l=0.5u ng=5        $ five fine units
XMTN tap out vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1    $ same tap inverter as a line cell
XMTP tap out vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1    $ minimum size
Cwp np vss 4f                                             $ estimated wire load
Cwn nn vss 4f
Cw out vss 3f                                             $ estimated wire load
.ends pescal_array_stage

* ARRAY
.subckt pescal_array ref tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 tap16 vctrl en ring vbn vbp vbnc vbpc vbnf vbpf vdd vss

* REPLICA BIAS
* Line V-to-I, its bleeder and the line diodes. The V-to-I PMOS sits in its own well
* tied to its source to avoid body effect. Every diode and mirror of the bias is four
* units, two in series by two in parallel, for half a unit's threshold mismatch at a
* unit's current. A unit on such a diode carries 1.23 to 1.38 times the diode's current
* over the corners, by the same factor in the line and in the ring.
XRL vdd sl vss rppd w=2u l=12.2u                          $ 1.6k, the line locks at vctrl 0.38 V at ss_cold, 0.9 V at ff_cold
XMVL lvbn vctrl sl sl sg13_lv_pmos w=32u l=1u ng=16       $ wide, low Vsg for the 50 uA a unit needs at ss
XMBL lvbn vss vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1     $ bleeder keeps the line alive at vctrl = VDD
XMDNL lvbn lvbn dnl vss sg13_lv_nmos w=4u l=0.5u ng=2     $ four NMOS units
XMDNL2 dnl lvbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2
XMMNL lvbp lvbn mnl vss sg13_lv_nmos w=4u l=0.5u ng=2     $ 1:1 into the PMOS diode
XMMNL2 mnl lvbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2
XMDPL lvbp lvbp dpl vdd sg13_lv_pmos w=10u l=0.5u ng=2    $ four PMOS units
XMDPL2 dpl lvbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2

* copy of the V-to-I into the ring diodes, so the filters stay out of the DLL loop
XRR vdd sr vss rppd w=2u l=12.2u                          $ copies of the line devices
XMVR vbn vctrl sr sr sg13_lv_pmos w=32u l=1u ng=16
XMBR vbn vss vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1
XMDNR vbn vbn dnr vss sg13_lv_nmos w=4u l=0.5u ng=2
XMDNR2 dnr vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2
XMMNR vbp vbn mnr vss sg13_lv_nmos w=4u l=0.5u ng=2
XMMNR2 mnr vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2
XMDPR vbp vbp dpr vdd sg13_lv_pmos w=10u l=0.5u ng=2
XMDPR2 dpr vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2

* LINE
XC1 ref n1 tap1 lvbp lvbn vbpc vbnc vdd vss pescal_array_cell
XC2 n1 n2 t2 lvbp lvbn vbpc vbnc vdd vss pescal_array_cell
XC3 n2 n3 tap3 lvbp lvbn vbpc vbnc vdd vss pescal_array_cell
XC4 n3 n4 t4 lvbp lvbn vbpc vbnc vdd vss pescal_array_cell
XC5 n4 n5 tap5 lvbp lvbn vbpc vbnc vdd vss pescal_array_cell
XC6 n5 n6 t6 lvbp lvbn vbpc vbnc vdd vss pescal_array_cell
XC7 n6 n7 tap7 lvbp lvbn vbpc vbnc vdd vss pescal_array_cell
XC8 n7 n8 t8 lvbp lvbn vbpc vbnc vdd vss pescal_array_cell
XC9 n8 n9 tap9 lvbp lvbn vbpc vbnc vdd vss pescal_array_cell
XC10 n9 n10 t10 lvbp lvbn vbpc vbnc vdd vss pescal_array_cell
XC11 n10 n11 tap11 lvbp lvbn vbpc vbnc vdd vss pescal_array_cell
XC12 n11 n12 t12 lvbp lvbn vbpc vbnc vdd vss pescal_array_cell
XC13 n12 n13 tap13 lvbp lvbn vbpc vbnc vdd vss pescal_array_cell
XC14 n13 n14 t14 lvbp lvbn vbpc vbnc vdd vss pescal_array_cell
XC15 n14 n15 tap15 lvbp lvbn vbpc vbnc vdd vss pescal_array_cell
XC16 n15 n16 t16 lvbp lvbn vbpc vbnc vdd vss pescal_array_cell

* end load: the switch gates a seventeenth cell would add
XMEP vdd n16 vdd vdd sg13_lv_pmos w=0.68u l=0.13u ng=1
XMEN vss n16 vss vss sg13_lv_nmos w=0.34u l=0.13u ng=1

* TAPS
* Cell outputs alternate in polarity. Odd taps are the tap inverter outputs, even
* taps get a second inverter, so every tap has the polarity of ref.
XMT2N tap2 t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    $ 2x, drives a flop or the PFD
XMT2P tap2 t2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMT4N tap4 t4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMT4P tap4 t4 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMT6N tap6 t6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMT6P tap6 t6 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMT8N tap8 t8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMT8P tap8 t8 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMT10N tap10 t10 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMT10P tap10 t10 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMT12N tap12 t12 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMT12P tap12 t12 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMT14N tap14 t14 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMT14P tap14 t14 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
XMT16N tap16 t16 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMT16P tap16 t16 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1

* ENABLE
* en low cuts the NMOS gates of stage one and pulls its output high, which stops
* the ring with no contention (odd nodes high, even nodes low).
XMEI enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      $ small, static
XMEIP enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMGCN vbnc en g1c vss sg13_lv_nmos w=2u l=0.13u ng=2       $ wide gates keep the kickback of stage one small
XMGCP vbnc enb g1c vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMGCD g1c enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     $ holds the gates low, no current
XMGFN vbnf en g1f vss sg13_lv_nmos w=2u l=0.13u ng=2
XMGFP vbnf enb g1f vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMGFD g1f enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMEU r1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1       $ small, so its drain barely loads node one

* RING
XS1 r5 r1 q1 vbpc vbpf g1c g1f vdd vss pescal_array_stage
XS2 r1 r2 q2 vbpc vbpf vbnc vbnf vdd vss pescal_array_stage
XS3 r2 r3 q3 vbpc vbpf vbnc vbnf vdd vss pescal_array_stage
XS4 r3 r4 q4 vbpc vbpf vbnc vbnf vdd vss pescal_array_stage
XS5 r4 r5 q5 vbpc vbpf vbnc vbnf vdd vss pescal_array_stage

* OUTPUT
* The ring nodes carry the same 1x tap inverter as the line nodes. A 10x tap inverter
* on every ring node cost a third of the ring speed at ss, so the output is buffered
* from the tap of stage five and the other taps see the buffer's input as a load.
XMBN ring q5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1      $ drives the output buffer input of about 10 fF
XMBP ring q5 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
XMQ1N vss q1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1     $ same gate load as the buffer
XMQ1P vdd q1 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
XMQ2N vss q2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMQ2P vdd q2 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
XMQ3N vss q3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMQ3P vdd q3 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
XMQ4N vss q4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMQ4P vdd q4 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1

.ends pescal_array
