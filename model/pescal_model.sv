// Real-number model of the Pescal DLL and PLL around the start-up sequencer.
`timescale 1ns / 1fs

// Tri-state phase detector. up follows ref, dn follows fb, both clear one reset delay after
// both are high. With START set, ref is ignored after rst until the first fb edge, as in the
// DLL's own detector.
module pescal_model_pfd #(
  parameter real RESET_NS = 0.3,
  parameter bit  START    = 1'b0
) (
  input  logic ref_clk,
  input  logic fb_clk,
  input  logic rst,
  output logic up,
  output logic dn
);

  logic enable;
  logic both;

  initial begin
    up     = 1'b0;
    dn     = 1'b0;
    enable = !START;
  end

  always @(posedge rst) begin
    up     = 1'b0;
    dn     = 1'b0;
    enable = !START;
  end

  always @(posedge ref_clk)
    if (!rst && enable) up = 1'b1;

  always @(posedge fb_clk)
    if (!rst) begin
      dn     = 1'b1;
      enable = 1'b1;
    end

  assign both = up & dn;

  always @(posedge both) begin
    #(RESET_NS);
    up = 1'b0;
    dn = 1'b0;
  end

endmodule


module pescal_model;

  `include "model_params.svh"

  localparam real TWO_PI = 6.283185307179586;

  // NOISE
  // One seeded stream a source, so each source's sequence stays the same when another changes
  localparam int REF_NOISE = 0, VCO_NOISE = 1, FILTER_NOISE = 2, PUMP_NOISE = 3;
  integer seeds [0:3];
  integer draw;

  function automatic real gauss(input int stream);
    real u1, u2;
    draw = seeds[stream];
    u1 = (($random(draw) & 32'h7fffffff) + 0.5) / 2147483648.0;
    u2 = (($random(draw) & 32'h7fffffff) + 0.5) / 2147483648.0;
    seeds[stream] = draw;
    return $sqrt(-2.0 * $ln(u1)) * $cos(TWO_PI * u2);
  endfunction

  // REFERENCE AND RESET
  logic ref_clk = 1'b0;
  logic rst_n   = 1'b0;

  // The seeds are set here because this block draws first, at time zero.
  initial begin : reference
    integer k;
    real edge_time;
    for (int stream = 0; stream < 4; stream++) seeds[stream] = SEED * 7 + stream;
    k = 0;
    forever begin
      edge_time = k * REF_PERIOD_NS + REF_DELAY_NS + REF_JITTER_NS * gauss(REF_NOISE);
      #(edge_time - $realtime) ref_clk = 1'b1;
      edge_time = (k + 0.5) * REF_PERIOD_NS + REF_DELAY_NS + REF_JITTER_NS * gauss(REF_NOISE);
      #(edge_time - $realtime) ref_clk = 1'b0;
      k = k + 1;
    end
  end

  initial #(RELEASE_NS) rst_n = 1'b1;

  // SEQUENCER
  logic [16:1] line;
  logic div_clk = 1'b0;
  logic dll_rst, div_rst, pll_rst, fast, vco_en, locked;
  logic dll_rst_d, div_rst_d, pll_rst_d, fast_d, vco_en_d;

  pescal_seq sequencer (
    .ref_clk (ref_clk),
    .div_clk (div_clk),
    .rst_n   (rst_n),
    .taps    (line[15:1]),
    .dll_rst (dll_rst),
    .div_rst (div_rst),
    .pll_rst (pll_rst),
    .fast    (fast),
    .vco_en  (vco_en),
    .locked  (locked)
  );

  // Bridge and buffer delay between the logic and the analog blocks
  assign #(SEQ_DELAY_NS) dll_rst_d = dll_rst;
  assign #(SEQ_DELAY_NS) div_rst_d = div_rst;
  assign #(SEQ_DELAY_NS) pll_rst_d = pll_rst;
  assign #(SEQ_DELAY_NS) fast_d    = fast;
  assign #(SEQ_DELAY_NS) vco_en_d  = vco_en;

  // DELAY LINE
  // Each cell takes the delay that holds when the edge enters it, so an edge in flight sees
  // a control change on the cells still ahead of it.
  real cell_delay_ns;

  always @(ref_clk) line[1] <= #(cell_delay_ns) ref_clk;

  for (genvar stage = 2; stage <= 16; stage++) begin : stages
    always @(line[stage-1]) line[stage] <= #(cell_delay_ns) line[stage-1];
  end

  initial line = '0;

  // DLL DETECTOR AND PUMP
  // dn (line edge first) means the line is short, so it raises vctrl.
  logic dll_up, dll_dn;

  pescal_model_pfd #(.RESET_NS(DLL_PFD_RESET_NS), .START(1'b1)) dll_pfd (
    .ref_clk (ref_clk),
    .fb_clk  (line[16]),
    .rst     (dll_rst_d),
    .up      (dll_up),
    .dn      (dll_dn)
  );

  real dll_current = 0.0;  // A into vctrl
  real dll_charge  = 0.0;  // C since the last step
  real dll_mark    = 0.0;  // ns

  task automatic dll_accumulate();
    dll_charge = dll_charge + dll_current * ($realtime - dll_mark) * 1e-9;
    dll_mark = $realtime;
  endtask

  always @(dll_up or dll_dn) begin
    dll_accumulate();
    dll_current = (dll_dn ? DLL_I_RAISE : 0.0) - (dll_up ? DLL_I_LOWER : 0.0);
  end

  // PLL DETECTOR AND PUMP
  logic pll_up, pll_dn;

  pescal_model_pfd #(.RESET_NS(PLL_PFD_RESET_NS), .START(1'b0)) pll_pfd (
    .ref_clk (ref_clk),
    .fb_clk  (div_clk),
    .rst     (pll_rst_d),
    .up      (pll_up),
    .dn      (pll_dn)
  );

  real pll_current = 0.0;  // A into cp
  real pll_charge  = 0.0;  // C since the last step
  real pll_mark    = 0.0;  // ns
  real up_since, dn_since;

  task automatic pll_accumulate();
    pll_charge = pll_charge + pll_current * ($realtime - pll_mark) * 1e-9;
    pll_mark = $realtime;
  endtask

  // Pump noise flows only while a switch is on, as a charge at the end of each pulse.
  always @(pll_up or pll_dn) begin
    pll_accumulate();
    pll_current = (pll_up ? PLL_I_UP : 0.0) - (pll_dn ? PLL_I_DN : 0.0);
  end

  always @(posedge pll_up) up_since = $realtime;
  always @(posedge pll_dn) dn_since = $realtime;

  always @(negedge pll_up)
    pll_charge = pll_charge + gauss(PUMP_NOISE) * $sqrt(PLL_NOISE_UP / 2.0 * ($realtime - up_since) * 1e-9);

  always @(negedge pll_dn)
    pll_charge = pll_charge - gauss(PUMP_NOISE) * $sqrt(PLL_NOISE_DN / 2.0 * ($realtime - dn_since) * 1e-9);

  // DIVIDER
  // From reset the first ring edge sets the output, then it toggles every 8 ring cycles.
  logic vco = 1'b0;
  integer div_count = 0;

  always @(posedge vco or posedge div_rst_d)
    if (div_rst_d) begin
      div_count = 0;
      div_clk <= #(DIV_DELAY_NS) 1'b0;
    end else begin
      if (div_count == 0) div_clk <= #(DIV_DELAY_NS) 1'b1;
      if (div_count == 8) div_clk <= #(DIV_DELAY_NS) 1'b0;
      div_count = (div_count + 1) % 16;
    end

  // ANALOG STATE
  real vctrl, vbias, line_delay_ns;
  real coarse;                     // 1/ns, the line's inverse delay as the ring's bias sees it
  real vcp, vmid, vtune;
  real phase, next_half, frequency_ghz;
  integer half_count;
  real bias_step, fast_step, slow_step;
  integer edges_file;

  task automatic step_dll();
    dll_accumulate();
    vctrl = vctrl + dll_charge / DLL_C;
    dll_charge = 0.0;
    if (dll_rst_d) vctrl = 0.0;
    if (vctrl < 0.0) vctrl = 0.0;
    if (vctrl > VDD) vctrl = VDD;
    vbias = vbias + (vctrl - vbias) * bias_step;
    line_delay_ns = line_table_delay(vbias);
    cell_delay_ns = line_delay_ns / 16.0;
    coarse = coarse + (1.0 / line_delay_ns - coarse) * (fast_d ? fast_step : slow_step);
  endtask

  // Charges land at the start of the step, then the filter moves on by its exact step matrix.
  task automatic step_pll();
    real q1, q3, a, b, c;
    pll_accumulate();
    q1 = Q_R1_SIGMA * gauss(FILTER_NOISE);
    q3 = Q_R3_SIGMA * gauss(FILTER_NOISE);
    a = vcp + (pll_charge - q1 - q3) / C2;
    b = vmid + q1 / C1;
    c = vtune + q3 / C3;
    pll_charge = 0.0;
    vcp   = PHI_00 * a + PHI_01 * b + PHI_02 * c;
    vmid  = PHI_10 * a + PHI_11 * b + PHI_12 * c;
    vtune = PHI_20 * a + PHI_21 * b + PHI_22 * c;
    if (pll_rst_d) begin
      vcp   = VDD / 2;
      vmid  = VDD / 2;
      vtune = VDD / 2;
    end
    if (vcp < 0.0) vcp = 0.0;
    if (vcp > VDD) vcp = VDD;
  endtask

  // Ring edges inside the coming step are placed by interpolating the phase.
  task automatic step_vco();
    real start, advance, offset;
    if (!vco_en_d) begin
      phase = 0.0;
      next_half = 0.5;
      half_count = 0;
      frequency_ghz = 0.0;
      vco <= 1'b0;
    end else begin
      frequency_ghz = 16.0 * coarse * (1.0 + PRETUNE) + KFINE_GHZ_PER_V * (vtune - VDD / 2);
      if (frequency_ghz < 0.05) frequency_ghz = 0.05;
      advance = frequency_ghz * STEP_NS + RING_NOISE * $sqrt(STEP_NS) * gauss(VCO_NOISE);
      if (advance < 1e-6) advance = 1e-6;
      start = phase;
      phase = phase + advance;
      while (phase >= next_half) begin
        offset = (next_half - start) / advance * STEP_NS;
        half_count = half_count + 1;
        if (half_count % 2 == 1) begin
          vco <= #(offset) 1'b1;
          $fwrite(edges_file, "%.7f\n", $realtime + offset);
        end else begin
          vco <= #(offset) 1'b0;
        end
        next_half = next_half + 0.5;
      end
    end
  endtask

  initial begin
    bias_step = 1.0 - $exp(-STEP_NS / BIAS_TAU_NS);
    fast_step = 1.0 - $exp(-STEP_NS / COARSE_FAST_TAU_NS);
    slow_step = 1.0 - $exp(-STEP_NS / COARSE_TAU_NS);
    vctrl = 0.0;
    vbias = 0.0;
    line_delay_ns = line_table_delay(0.0);
    cell_delay_ns = line_delay_ns / 16.0;
    coarse = 1.0 / line_delay_ns;
    vcp = VDD / 2;
    vmid = VDD / 2;
    vtune = VDD / 2;
    phase = 0.0;
    next_half = 0.5;
    half_count = 0;
    edges_file = $fopen("vco_edges.txt", "w");

    while ($realtime < STOP_NS) begin
      #(STEP_NS);
      step_dll();
      step_pll();
      step_vco();
    end

    $fclose(edges_file);
    $display("model: stopped at %.1f ns, vctrl %.4f V, vtune %.4f V, line %.4f ns, locked %b",
             $realtime, vctrl, vtune, line_delay_ns, locked);
    $finish;
  end

  // SEQUENCE LOG
  always @(posedge dll_rst or negedge dll_rst) $display("model: %.3f ns dll_rst %b", $realtime, dll_rst);
  always @(negedge fast)   $display("model: %.3f ns fast falls, line %.4f ns", $realtime, line_delay_ns);
  always @(posedge vco_en) $display("model: %.3f ns vco_en rises", $realtime);
  always @(negedge div_rst) $display("model: %.3f ns div_rst falls", $realtime);
  always @(posedge locked) $display("model: %.3f ns locked rises", $realtime);

endmodule
