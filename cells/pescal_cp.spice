* OUTPUT STAGE
* The source and the sink are each made of units, and each unit carries the current that pbias
* and ibias set in one bias unit.
.subckt pescal_cp_out up upb dn dnb out dump ibias pbias vdd vss units=8

* SOURCE AND SINK
* Both are self-cascodes: a long bottom device under a wide top device on the same gate. That keeps
* the output resistance up with under 0.2 V of headroom, where a biased cascode will not fit.
xsourcetop psrc pbias sourcemid vdd sg13_lv_pmos w={units*40u} l=1u ng={2*units}
xsourcebot sourcemid pbias vdd vdd sg13_lv_pmos w={units*10u} l=4u ng={units}
xsinktop nsnk ibias sinkmid vss sg13_lv_nmos w={units*18u} l=1u ng={units}
xsinkbot sinkmid ibias vss vss sg13_lv_nmos w={units*3u} l=4u ng={units}

* STEERING SWITCHES
* Wider switches buy headroom but inject more charge into out.
xupout out upb psrc vdd sg13_lv_pmos w={units*0.25u} l=0.13u ng=1  $ about 0.1 V drop at icp
xupdump dump up psrc vdd sg13_lv_pmos w={units*0.25u} l=0.13u ng=1  $ same as its pair
xdnout out dn nsnk vss sg13_lv_nmos w={units*0.25u} l=0.13u ng=1  $ about 30 mV drop at 0.2 V
xdndump dump dnb nsnk vss sg13_lv_nmos w={units*0.25u} l=0.13u ng=1  $ same as its pair

* DUMP RESERVOIR
xdumpcap dump vss cap_cmim w=8u l=8u  $ 0.1 pF, dominant pole of the dump buffer with the drains

.ends pescal_cp_out

.subckt pescal_cp_core up upb dn dnb out dump ibias vdd vss icp=20u
.param units={floor(icp/2.5u+0.5)}

* CURRENT REFERENCE
* The unit current is (VDD - Vgs)/R, so it follows the supply: about -25% at ss and +29% at ff_cold.
xref vdd ibias vss rppd w=0.5u l=66.3u b=9  $ 340 kohm, 2.5 uA at tt; rppd for its small tempco
xdiodetop ibias ibias diodemid vss sg13_lv_nmos w=18u l=1u ng=1  $ self-cascode top, W/L 18
xdiodebot diodemid ibias vss vss sg13_lv_nmos w=3u l=4u ng=1  $ 2.5 uA unit, L 4u for matching

* PMOS BIAS
* pbias carries over 4 pF of source gate. Four units in this branch bring its time constant
* from about 150 ns to about 50 ns, so what the start-up leaves over is gone within 300 ns.
xpmirrortop pbias ibias pmirrormid vss sg13_lv_nmos w=72u l=1u ng=4  $ four units
xpmirrorbot pmirrormid ibias vss vss sg13_lv_nmos w=12u l=4u ng=4  $ four units
xpdiodetop pbias pbias pdiodemid vdd sg13_lv_pmos w=160u l=1u ng=8  $ self-cascode top, four units
xpdiodebot pdiodemid pbias vdd vdd sg13_lv_pmos w=40u l=4u ng=4  $ four units, weak inversion for 0.2 V headroom

* START-UP
* After a supply ramp ibias lags behind its resistor and pbias is carried up to VDD by the source
* gates, so without help the pump gives no current for about 1 us. These branches charge ibias and
* pull pbias down, and turn off once the bias is close. The check and compare copies then draw about 3 uA.
xcheckres vdd refcheck vss rppd w=0.5u l=66.3u b=9  $ copy of xref
xchecktop refcheck ibias checkmid vss sg13_lv_nmos w=18u l=1u ng=1  $ one unit against the copy
xcheckbot checkmid ibias vss vss sg13_lv_nmos w=3u l=4u ng=1  $ one unit
xcharge vdd refcheck ibias vss sg13_lv_nmos w=3u l=0.5u ng=1  $ follower, stops a threshold short of the unit
xreadysense ibiasok refcheck vss vss sg13_lv_nmos w=0.15u l=2u ng=1  $ trips near 90% of the unit
xreadyload ibiasok vss vdd vdd sg13_lv_pmos w=0.15u l=8u ng=1  $ weak pull-up
xtrim ibias ibiasok vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1  $ about 1.4 uA, small so the slow check cannot overshoot
xsensetop pbiasok pbias sensemid vdd sg13_lv_pmos w=10u l=1u ng=1  $ quarter unit
xsensebot sensemid pbias vdd vdd sg13_lv_pmos w=2.5u l=4u ng=1  $ quarter unit
xcomparetop pbiasok ibias comparemid vss sg13_lv_nmos w=3.6u l=1u ng=1  $ 0.8 of a quarter unit
xcomparebot comparemid ibias vss vss sg13_lv_nmos w=0.6u l=4u ng=1  $ 0.8 of a quarter unit
xhold pbiasok refcheck vss vss sg13_lv_nmos w=0.15u l=8u ng=1  $ keeps the kick on while ibias starts; long so it leaks little at ff
xsoftkick pbias pbiasok vss pbias sg13_lv_pmos w=1u l=0.5u ng=1  $ own well, fades as pbias nears its level
xkickinvp pbiaskick pbiasok vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1  $ minimum
xkickinvn pbiaskick pbiasok vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1  $ minimum
xhardkick pbias pbiaskick vss vss sg13_lv_nmos w=0.15u l=8u ng=1  $ about 3 uA, for ss where xsoftkick runs out of Vsg

* SOURCE, SINK AND SWITCHES
xout up upb dn dnb out dump ibias pbias vdd vss pescal_cp_out units={units}

.ends pescal_cp_core

* The core without its buffer stands alone so that the buffer's stability testbench sees the real
* dump node load. Select the pump current with icp, in steps of 2.5 uA (20u for the DLL, 40u for the PLL).
.subckt pescal_cp up upb dn dnb out ibias vdd vss icp=20u
xcore up upb dn dnb out dump ibias vdd vss pescal_cp_core icp={icp}
xbuffer out dump ibias vdd vss pescal_cpbuf  $ holds dump at out
.ends pescal_cp

* The DLL's pump carries ratio times the line's unit current, which it copies from the ring diode
* node vbn, so the loop's per-cycle gain stays close over corners. Each output unit carries
* copies/4 unit currents. Keep that near the 2.5 uA the output units are sized for, and ratio
* falls in steps of copies/4.
.subckt pescal_cp_copy up upb dn dnb out vbn vdd vss ratio=8 copies=4
.param units={floor(ratio*4/copies+0.5)}

* COPIES OF THE UNIT CURRENT
* No start-up branch: dll_rst holds vctrl at ground, where the ring copy's V-to-I drives vbn fully.
* The cascodes hold each copy's drain near vbn, the ring diode's own drain. Without them the copy
* carries 20 to 100% more than the diode at L 0.5u.
xshift vss vbn vbnshift vbnshift sg13_lv_pmos w=2u l=0.5u ng=1  $ own well, vbn shifted up by a Vgs
xshiftload vdd vbnshift vss rhigh w=0.5u l=170u  $ 500 kohm
xcopyp copypdrain vbn vss vss sg13_lv_nmos w={copies*2u} l=0.5u ng={copies}  $ copies of the ring's NMOS diode
xcascodep pbias vbnshift copypdrain vss sg13_lv_nmos w={copies*2u} l=0.5u ng={copies}  $ as the copy
xcopyn copyndrain vbn vss vss sg13_lv_nmos w={copies*2u} l=0.5u ng={copies}  $ second copy for the sink
xcascoden pfeed vbnshift copyndrain vss sg13_lv_nmos w={copies*2u} l=0.5u ng={copies}  $ as the copy

* PMOS BIAS
xpdiodetop pbias pbias pdiodemid vdd sg13_lv_pmos w=160u l=1u ng=8  $ four units, as in the core
xpdiodebot pdiodemid pbias vdd vdd sg13_lv_pmos w=40u l=4u ng=4  $ four units

* NMOS BIAS
* The sink's bias comes from its own copy through two light nodes, so that it settles about
* as fast as pbias with its source gates. A sink that lags the source drains dump faster than
* the buffer can refill it, and the dump level then leaks onto vctrl at every switching.
xfdiodetop pfeed pfeed fdiodemid vdd sg13_lv_pmos w=160u l=1u ng=8  $ four units
xfdiodebot fdiodemid pfeed vdd vdd sg13_lv_pmos w=40u l=4u ng=4  $ four units
xfeedtop ibias pfeed feedmid vdd sg13_lv_pmos w=160u l=1u ng=8  $ four units into the diode
xfeedbot feedmid pfeed vdd vdd sg13_lv_pmos w=40u l=4u ng=4  $ four units
xdiodetop ibias ibias diodemid vss sg13_lv_nmos w=72u l=1u ng=4  $ four units
xdiodebot diodemid ibias vss vss sg13_lv_nmos w=12u l=4u ng=4  $ four units

* SOURCE, SINK AND SWITCHES
xout up upb dn dnb out dump ibias pbias vdd vss pescal_cp_out units={units}
xbuffer out dump ibias vdd vss pescal_cpbuf  $ holds dump at out, tails at one output unit
.ends pescal_cp_copy
