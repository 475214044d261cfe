* LINE CELL
* One unit, with dummies that stand in for the other nine units of a ring stage on
* every node, so the cell carries a tenth of the current on the same charge. The
* cellratio testbench measures how well it matches ten ring stages.
.subckt pescal_array_cell in out tap vbp vbn vbpc vbnc vdd vss
XMPS np vbp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1         $ L 0.5u for matching, flicker and rout
XMPW out in np vdd sg13_lv_pmos w=0.3u l=0.13u ng=1       $ short switch
XMNW out in nn vss sg13_lv_nmos w=0.15u l=0.13u ng=1      $ short switch, minimum width
XMNS nn vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1         $ L 0.5u for matching, flicker and rout
XMTN tap out vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1    $ 1x tap inverter, minimum size
XMTP tap out vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1    $ minimum size

* internal nodes
XDPJ np vdd vdd vdd sg13_lv_pmos w=22.5u l=0.5u ng=9      $ half of nine starving drains, gate off
XDPC np vbp np vdd sg13_lv_pmos w=11.25u l=0.5u ng=9     $ channel charge of nine starving units
XDPS np vdd vdd vdd sg13_lv_pmos w=2.7u l=0.13u ng=9      $ nine switch sources, gate off
XDNJ nn vss vss vss sg13_lv_nmos w=9u l=0.5u ng=9        $ as on np
XDNC nn vbn nn vss sg13_lv_nmos w=4.5u l=0.5u ng=9      $ quarter width matched the triode charge
XDNS nn vss vss vss sg13_lv_nmos w=1.35u l=0.13u ng=9     $ nine switch sources, gate off

* output node
XDPO out vdd vdd vdd sg13_lv_pmos w=2.7u l=0.13u ng=9     $ nine switch drains, gate off
XDNO out vss vss vss sg13_lv_nmos w=1.35u l=0.13u ng=9    $ nine switch drains, gate off
XDPG vdd out vdd vdd sg13_lv_pmos w=2.7u l=0.13u ng=9     $ gates of nine next switches
XDNG vss out vss vss sg13_lv_nmos w=1.35u l=0.13u ng=9    $ gates of nine next switches
Cw out vss 1.5f                                           $ estimated wire load
.ends pescal_array_cell

* RING STAGE
* Ten units in parallel. Five starving units a side sit on the coarse lines, five
* on the fine lines. The NMOS gates come in as ports so that stage one can be gated.
.subckt pescal_array_stage in out tap vbpc vbpf gnc gnf vdd vss
XMPC np vbpc vdd vdd sg13_lv_pmos w=25u l=0.5u ng=5       $ five units, 5u each for speed at ss
XMPF np vbpf vdd vdd sg13_lv_pmos w=25u l=0.5u ng=5       $ five fine units
XMPW out in np vdd sg13_lv_pmos w=3u l=0.13u ng=10        $ ten 0.3u switches, small load on the previous node
XMNW out in nn vss sg13_lv_nmos w=1.5u l=0.13u ng=10      $ ten minimum switches
XMNC nn gnc vss vss sg13_lv_nmos w=10u l=0.5u ng=5        $ five units, 2u each for speed at ss
XMNF nn gnf vss vss sg13_lv_nmos w=10u l=0.5u ng=5        $ five fine units
XMTN tap out vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1    $ same tap inverter as a line cell
XMTP tap out vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1    $ minimum size
Cw out vss 1.5f                                           $ estimated wire load
.ends pescal_array_stage

* ARRAY
.subckt pescal_array ref tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 tap16 vctrl en ring vbn vbp vbnc vbpc vbnf vbpf vdd vss

* REPLICA BIAS
* Line V-to-I, its bleeder and the line diodes. The V-to-I PMOS sits in its own well
* tied to its source to avoid body effect.
XRL vdd sl vss rppd w=0.5u l=96u                          $ 50k, puts vctrl at lock near mid-supply at tt
XMVL lvbn vctrl sl sl sg13_lv_pmos w=8u l=1u ng=4         $ wide, so the resistor sets the gain
XMBL lvbn vss vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1     $ bleeder keeps the line alive at vctrl = VDD
XMDNL lvbn lvbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1     $ a copy of the NMOS unit, so it tracks over corners
XMMNL lvbp lvbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1     $ 1:1 into the PMOS diode
XMDPL lvbp lvbp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1     $ a copy of the PMOS unit

* copy of the V-to-I into the ring diodes, so the filters stay out of the DLL loop
XRR vdd sr vss rppd w=0.5u l=96u                          $ copies of the line devices
XMVR vbn vctrl sr sr sg13_lv_pmos w=8u l=1u ng=4
XMBR vbn vss vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1
XMDNR vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XMMNR vbp vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XMDPR vbp vbp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1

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
XMEP vdd n16 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEN vss n16 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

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
