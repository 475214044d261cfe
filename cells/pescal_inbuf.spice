.subckt pescal_inbuf in ref vdd vss

* AC COUPLING AND SELF-BIAS
xcouple in gate cap_cmim w=14u l=14u  $ 0.3 pF, 3% loss into the first gate
xfeedback amp gate vss rhigh w=0.5u l=34u  $ 100 kohm, 30 ns bias time constant for a fast start

* LINEAR INVERTER
xamp_n amp gate vss vss sg13_lv_nmos w=1u l=0.5u ng=1  $ L 0.5u, about 30 uA at the trip point
xamp_p amp gate vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1  $ ratio sets the trip point near VDD/2

* SQUARING
* The first squaring stage keeps the linear stage's P/N ratio and length, so both trip points track
* and the duty cycle holds over corners.
xsquare_n square amp vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1  $ half the linear stage
xsquare_p square amp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1  $ half the linear stage
xsharp_n sharp square vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ short L for a fast edge
xsharp_p sharp square vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ short L for a fast edge
xdrive_n ref sharp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  $ 70 ps edges into the reference load
xdrive_p ref sharp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1  $ 70 ps edges into the reference load

.ends pescal_inbuf
