// ---------------------------------------------------------------------------
// kimpad_reset_tb.sv   Unknown outputs of kimpad_logic after reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1fs

module kimpad_reset_tb;

  localparam real T_REF       = 26.709;
  localparam real REF_ORIGIN  = 1.0;
  localparam real CCO_PERIOD  = 1.0 / 0.455;
  localparam int  RELEASE     = 3;
  localparam int  REQUEST     = 45;
  localparam int  TAIL        = 32;
  localparam int  LIMIT       = 2000;
  localparam int  OUTPUT_BITS = 37;
  localparam int  DONE_BIT    = 5;

  logic        clk_cco = 1'b0;
  logic        clk_ref = 1'b0;
  logic        rst_n;
  logic        start   = 1'b0;
  wire  [31:0] pins_out;
  wire  [4:0]  pins_status;
  wire  [36:0] outputs = {pins_out, pins_status};

  string       case_name;
  int          edge_index   = -1;
  bit          sampling     = 1'b0;
  bit          cco_running  = 1'b0;
  int          last_request = -1;
  int          samples      = 0;
  int          done_edge    = -1;
  logic        done_before  = 1'b1;
  logic [36:0] unknown_seen = '0;

  kimpad_logic u_dut (
    .pins_in     ({clk_cco, clk_ref, rst_n, start}),
    .pins_out    (pins_out),
    .pins_status (pins_status)
  );

  // ==========================================================================
  // Output names
  // ==========================================================================

  function automatic string bit_name(input int index);
    if (index >= 20)            return $sformatf("phase[%0d]", index - 20);
    else if (index >= 17)       return $sformatf("code[%0d]", index - 17);
    else if (index >= 6)        return $sformatf("fnom[%0d]", index - 6);
    else if (index == DONE_BIT) return "done";
    else if (index >= 3)        return $sformatf("quarter[%0d]", index - 3);
    else if (index == 2)        return "overrange";
    else if (index == 1)        return "busy";
    else                        return "miscount";
  endfunction

  // ==========================================================================
  // Clocks
  // ==========================================================================

  function automatic real ref_edge(input int index);
    return REF_ORIGIN + index * T_REF;
  endfunction

  // The outputs are read just ahead of each rising edge, which gives the
  // values that the edge samples without racing the netlist's own updates.
  initial begin
    forever begin
      #(ref_edge(edge_index + 1) - $realtime);
      if (sampling) sample();
      edge_index = edge_index + 1;
      clk_ref    = 1'b1;
      #(T_REF / 2.0);
      clk_ref    = 1'b0;
    end
  end

  initial begin
    forever begin
      wait (cco_running);
      #(CCO_PERIOD / 2.0);
      if (cco_running) clk_cco = ~clk_cco;
    end
  end

  // ==========================================================================
  // Sampling
  // ==========================================================================

  task automatic sample();
    samples = samples + 1;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !unknown_seen[i]) begin
        unknown_seen[i] = 1'b1;
        $display("unknown %s %b at %.3f ns", bit_name(i), outputs[i], $realtime);
      end

    if (last_request >= 0 && edge_index > last_request + 3 && done_edge < 0
        && done_before === 1'b0 && outputs[DONE_BIT] === 1'b1)
      done_edge = edge_index;
    if (last_request >= 0 && edge_index > last_request + 3) done_before = outputs[DONE_BIT];
  endtask

  // ==========================================================================
  // Stimulus steps
  // ==========================================================================

  task automatic at_edge(input int index, input real fraction);
    real target;
    target = ref_edge(index) + fraction * T_REF;
    if (target > $realtime) #(target - $realtime);
  endtask

  task automatic request(input int index);
    at_edge(index, 0.4);
    last_request = index;
    done_before  = 1'b1;
    start        = 1'b1;
    at_edge(index + 3, 0.4);
    start        = 1'b0;
  endtask

  // rst_n leaves its unknown start after 0.5 ns, so that the RTL's
  // asynchronous resets see a falling edge.
  task automatic power_up();
    #0.5;
    rst_n = 1'b0;
    at_edge(RELEASE, -0.3);
    rst_n    = 1'b1;
    sampling = 1'b1;
  endtask

  task automatic finish_case();
    while (done_edge < 0 && edge_index < last_request + LIMIT) @(posedge clk_ref);
    at_edge((done_edge < 0 ? edge_index : done_edge) + TAIL, 0.5);
    $display("samples = %0d", samples);
    $display("done_edge = %0d", done_edge);
    $display("final outputs %b", outputs);
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    $display("end of case %s", case_name);
    $finish;
  endtask

  // ==========================================================================
  // Cases
  // ==========================================================================

  // The first start request lands at tick 9 of frame 1, so the conversion
  // begins at edge 68 with window 0 from edge 72.
  initial begin
    if (!$value$plusargs("case=%s", case_name)) case_name = "";
    $display("case %s", case_name);

    // Icarus cannot take a string as a case expression.
    if (case_name == "cco_silent") begin
      power_up();
      at_edge(20, 0.37);
      cco_running = 1'b1;
      request(REQUEST);
    end

    else if (case_name == "cco_late") begin
      power_up();
      request(REQUEST);
      at_edge(72 + 3 * 32 + 13, 0.61);
      cco_running = 1'b1;
    end

    // Reset falls in tick 11 of window 7 on the low half of clk_ref and
    // rises 0.3 of a period ahead of an edge, so neither is aligned to a
    // frame or to the CCO.
    else if (case_name == "reset_mid") begin
      #0.2;
      cco_running = 1'b1;
      power_up();
      request(REQUEST);
      at_edge(72 + 7 * 32 + 11, 0.55);
      rst_n = 1'b0;
      at_edge(72 + 7 * 32 + 11 + 40, -0.3);
      rst_n = 1'b1;
      request(72 + 7 * 32 + 11 + 90);
    end

    else begin
      $display("error: unknown case '%s'", case_name);
      $finish;
    end

    finish_case();
  end

endmodule
