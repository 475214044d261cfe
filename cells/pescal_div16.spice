.subckt pescal_div16 clk rst q vdd vss

* RIPPLE CHAIN
* Each stage toggles on the rising edge of the one before. From reset (every q low) the
* first clk rising edge after rst falls sets all four, so q rises one ripple delay later.
xstage1 clk rst q1 vdd vss pescal_tspc size=1
xstage2 q1 rst q2 vdd vss pescal_tspc size=0.6
xstage3 q2 rst q3 vdd vss pescal_tspc size=0.4
xstage4 q3 rst q vdd vss pescal_tspc size=0.4

.ends pescal_div16
