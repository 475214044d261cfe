.subckt pescal_cpbuf_ota inp inn out ibias vdd vss

* PMOS TAIL BIAS
* Bias devices copy the pump's self-cascode unit on ibias.
xbiasntop pbias ibias biasnmid vss sg13_lv_nmos w=9u l=1u ng=1  $ half unit, about 1 uA
xbiasnbot biasnmid ibias vss vss sg13_lv_nmos w=1.5u l=4u ng=1  $ half unit
xbiasptop pbias pbias biaspmid vdd sg13_lv_pmos w=20u l=1u ng=1  $ half of the PMOS unit
xbiaspbot biaspmid pbias vdd vdd sg13_lv_pmos w=5u l=4u ng=1  $ half of the PMOS unit

* START-UP
* pbias rides up with the supply ramp and the 1 uA branch needs hundreds of ns to pull it back.
* The kick runs until a quarter-unit copy of the tail passes 0.8 of a quarter-unit NMOS copy.
xsensetop biasok pbias sensemid vdd sg13_lv_pmos w=10u l=1u ng=1  $ quarter unit
xsensebot sensemid pbias vdd vdd sg13_lv_pmos w=2.5u l=4u ng=1  $ quarter unit
xcomparetop biasok ibias comparemid vss sg13_lv_nmos w=3.6u l=1u ng=1  $ 0.8 of a quarter unit
xcomparebot comparemid ibias vss vss sg13_lv_nmos w=0.6u l=4u ng=1  $ 0.8 of a quarter unit
xkick pbias biasok vss pbias sg13_lv_pmos w=1u l=0.5u ng=1  $ own well, fades as pbias nears its level

* NMOS PAIR, PMOS MIRROR
* Each pair covers one end of the pump's output range and both sum into out, so the input range
* runs from 0.2 V to VDD - 0.2 V at 1.08 V.
xtailntop tailn ibias tailnmid vss sg13_lv_nmos w=18u l=1u ng=1  $ one pump unit, 2.5 uA
xtailnbot tailnmid ibias vss vss sg13_lv_nmos w=3u l=4u ng=1  $ one pump unit
xinn1 mirp inp tailn vss sg13_lv_nmos w=8u l=1u ng=2  $ wide for low Vgs, weak inversion
xinn2 out inn tailn vss sg13_lv_nmos w=8u l=1u ng=2  $ matches its pair
xmirp1 mirp mirp vdd vdd sg13_lv_pmos w=4u l=2u ng=1  $ L 2u for matching and rout
xmirp2 out mirp vdd vdd sg13_lv_pmos w=4u l=2u ng=1  $ matches its pair

* PMOS PAIR, NMOS MIRROR
xtailptop tailp pbias tailpmid vdd sg13_lv_pmos w=40u l=1u ng=2  $ twice the bias branch, about 2 uA
xtailpbot tailpmid pbias vdd vdd sg13_lv_pmos w=10u l=4u ng=1  $ twice the bias branch
xinp1 mirn inp tailp vdd sg13_lv_pmos w=16u l=1u ng=4  $ wide for low Vsg, weak inversion
xinp2 out inn tailp vdd sg13_lv_pmos w=16u l=1u ng=4  $ matches its pair
xmirn1 mirn mirn vss vss sg13_lv_nmos w=1u l=2u ng=1  $ L 2u for matching and rout
xmirn2 out mirn vss vss sg13_lv_nmos w=1u l=2u ng=1  $ matches its pair

.ends pescal_cpbuf_ota

* The open-loop core stands alone so that the stability testbench can break the loop at inn.
.subckt pescal_cpbuf inp out ibias vdd vss
xota inp out out ibias vdd vss pescal_cpbuf_ota  $ unity gain
.ends pescal_cpbuf
