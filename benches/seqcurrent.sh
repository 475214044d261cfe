#!/usr/bin/env bash
set -euo pipefail
root=$(pwd)
out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
mkdir -p "$out"

# SYNTHESIS
# The kit's cells are read first for the clock gate, which the RTL instantiates under SYNTHESIS.
# Cells are renamed so that the gate-level testbench can name every flop.
cat > "$out/synth.ys" <<EOF
read_liberty -lib $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_slang $root/rtl/pescal_seq.sv --top pescal_seq -D SYNTHESIS
synth -top pescal_seq -flatten
dfflibmap -liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
abc -liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
rename -hide t:*
rename -enumerate -pattern cell% t:*
stat
write_json $out/pescal_seq.json
write_verilog -noattr $out/pescal_seq_gates.v
EOF
yosys -q -l "$out/synth.log" "$out/synth.ys" > /dev/null || { echo "seqcurrent: synthesis failed" >&2; exit 1; }
python3 -m pescal.seqcurrent prepare "$out/pescal_seq.json" "$kit/spice/sg13g2_stdcell.spice" "$out"

# GATE-LEVEL RUN INTO LOCKED
# Reaching LOCKED takes about 155 reference cycles, far too long on transistors, so Icarus runs the
# gate netlist there and the transistor run starts from its flops. Icarus cannot read the kit's
# specify blocks, so it compiles a copy without them, in which the delayed_ pins are the ports.
sed '/^\s*specify/,/^\s*endspecify/d; s/delayed_//g' "$kit/verilog/sg13g2_stdcell.v" > "$out/kit_cells.v"
iverilog -g2012 -o "$out/gates.vvp" "$out/kit_cells.v" "$kit/verilog/sg13g2_udp.v" \
  "$out/pescal_seq_gates.v" "$out/seqcurrent_tb.sv"
vvp -n "$out/gates.vvp" > "$out/gates.log"
python3 -m pescal.seqcurrent initial "$out/pescal_seq.json" "$kit/spice/sg13g2_stdcell.spice" \
  "$out/gates.log" "$out/initial.spice"

# TRANSISTOR RUN
# Tap k is the reference delayed by k line cells of 625 ps, as at DLL lock, and the divider edge
# sits on the reference edge. Drivers and output loads run from their own supply. The mean is
# taken over the 8 reference cycles after 10 ns, which let the open latches settle from the
# initial state.
cat > "$out/seqcurrent.sp" <<EOF
Sequencer supply current in the LOCKED state

.include $header
.include $kit/spice/sg13g2_stdcell.spice
.include $out/pescal_seq_gates.spice

* SUPPLIES
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* INPUTS
.include $out/stimulus.spice

* SEQUENCER AND ITS LOADS
xseq ref_clk div_clk rst_n taps1 taps2 taps3 taps4 taps5 taps6 taps7 taps8 taps9 taps10 taps11
+ taps12 taps13 taps14 taps15 dll_rst div_rst pll_rst fast vco_en locked vdd 0 pescal_seq_gates
xldll dll_rst_load dll_rst vdrive 0 sg13g2_buf_2
xldiv div_rst_load div_rst vdrive 0 sg13g2_buf_2
xlpll pll_rst_load pll_rst vdrive 0 sg13g2_buf_2
xlfast fast_load fast vdrive 0 sg13g2_buf_2
xlen vco_en_load vco_en vdrive 0 sg13g2_buf_2
xllock locked_load locked vdrive 0 sg13g2_buf_2

* FLOPS AS IN LOCKED
.include $out/initial.spice

* Trap at reltol 1e-3 came within 0.5% of gear at 1e-4 at tt, in 40% of the CPU time.
.option method=trap reltol=1e-3 klu
.tran 1n 90n

.control
set num_threads=1
save i(vdd) v(vdd) v(locked)
run
let half = v(vdd)[0] / 2
meas tran locked_min min v(locked) from=10n to=90n
meas tran idd avg i(vdd) from=10n to=90n
if locked_min < half
  echo "seqcurrent: locked falls inside the window"
else
  let idd_ua = -idd * 1e6
  print idd_ua
end
.endc
.end
EOF

cd "$out"
ngspice -b seqcurrent.sp -o seqcurrent.log > /dev/null 2>&1 || { tail -20 seqcurrent.log >&2; echo "seqcurrent: ngspice failed" >&2; exit 1; }
if grep -q "non-existent node" seqcurrent.log; then
  echo "seqcurrent: an initial condition names a node that the netlist lacks" >&2
  exit 1
fi
grep -E '^idd_ua = ' seqcurrent.log || { echo "seqcurrent: no figure in seqcurrent.log" >&2; exit 1; }
