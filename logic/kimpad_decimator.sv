// ---------------------------------------------------------------------------
// kimpad_decimator.sv   Snapshot reader and I, Q, P accumulators
// ---------------------------------------------------------------------------

module kimpad_decimator #(
  parameter int WINDOWS       = 16,
  parameter int SUM_BITS      = 17,
  parameter int CODE_SUM_BITS = 8
) (
  input  logic                            clk_ref,
  input  logic                            rst_n,
  input  logic                            begin_conversion,
  input  logic                            ready,
  input  logic [9:0]                      snapshot,
  input  logic                            window_end,
  input  logic [3:0]                      code_pair,
  output logic                            code_load,
  output logic [2:0]                      code_value,
  output logic                            complete,
  output logic signed [SUM_BITS-1:0]      sum_i,
  output logic signed [SUM_BITS-1:0]      sum_q,
  output logic signed [SUM_BITS-1:0]      sum_p,
  output logic [CODE_SUM_BITS-1:0]        sum_code,
  output logic                            overrange
);

  localparam int WINDOW_BITS = $clog2(WINDOWS + 1);

  logic [1:0]               ready_sync;
  logic                     ready_seen;
  logic [9:0]               sample;
  logic                     sample_valid;
  logic                     active;
  logic                     discard;
  logic                     have_origin;
  logic [1:0]               quarter;
  logic [WINDOW_BITS-1:0]   windows_done;
  logic [9:0]               last;
  logic [9:0]               origin;
  logic signed [12:0]       window_i;

  logic [9:0]               step;
  logic signed [12:0]       difference;
  logic signed [12:0]       window_total;
  logic signed [12:0]       landing;

  // ==========================================================================
  // Ready flag crossing
  // ==========================================================================

  // The snapshot is held for a whole quarter, so one plain sample after the
  // synchronized toggle is stable.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      ready_sync   <= '0;
      ready_seen   <= 1'b0;
      sample       <= '0;
      sample_valid <= 1'b0;
    end else begin
      ready_sync   <= {ready_sync[0], ready};
      sample_valid <= ready_sync[1] ^ ready_seen;
      if (ready_sync[1] ^ ready_seen) begin
        ready_seen <= ready_sync[1];
        sample     <= snapshot;
      end
    end

  // ==========================================================================
  // Quarter counts
  // ==========================================================================

  // Consecutive snapshots are less than 512 apart, so the 10-bit difference
  // read as signed is the true count.
  assign step         = sample - last;
  assign difference   = 13'(signed'(step));
  assign window_total = window_i + difference;
  assign landing      = $signed({3'b000, origin}) + window_total;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      active       <= 1'b0;
      discard      <= 1'b0;
      have_origin  <= 1'b0;
      quarter      <= '0;
      windows_done <= '0;
      last         <= '0;
      origin       <= '0;
      window_i     <= '0;
      sum_i        <= '0;
      sum_q        <= '0;
      sum_p        <= '0;
      sum_code     <= '0;
      overrange    <= 1'b0;
      code_load    <= 1'b0;
      code_value   <= '0;
      complete     <= 1'b0;
    end else begin
      code_load <= 1'b0;
      complete  <= 1'b0;

      if (begin_conversion) begin
        active       <= 1'b1;
        discard      <= 1'b1;
        have_origin  <= 1'b0;
        quarter      <= '0;
        windows_done <= '0;
        window_i     <= '0;
        sum_i        <= '0;
        sum_q        <= '0;
        sum_p        <= '0;
        sum_code     <= '0;
        overrange    <= 1'b0;
      end else begin
        if (window_end) sum_code <= sum_code + CODE_SUM_BITS'(code_pair);

        // The first snapshot of a conversion comes from the arming step and
        // is dropped. The second is x0 of window 0.
        if (active && sample_valid) begin
          if (discard) begin
            discard <= 1'b0;
          end else if (!have_origin) begin
            have_origin <= 1'b1;
            last        <= sample;
            origin      <= sample;
            code_load   <= 1'b1;
            code_value  <= sample[9:7];
          end else begin
            last    <= sample;
            quarter <= quarter + 1'b1;
            sum_i   <= sum_i + SUM_BITS'(difference);
            sum_q   <= quarter[0] ? sum_q - SUM_BITS'(difference)
                                  : sum_q + SUM_BITS'(difference);
            sum_p   <= quarter[1] ? sum_p - SUM_BITS'(difference)
                                  : sum_p + SUM_BITS'(difference);

            if (quarter == 2'd3) begin
              window_i     <= '0;
              origin       <= sample;
              windows_done <= windows_done + 1'b1;
              if (landing < 0 || landing > 13'sd1023) overrange <= 1'b1;
              if (windows_done == WINDOW_BITS'(WINDOWS - 1)) begin
                active   <= 1'b0;
                complete <= 1'b1;
              end else begin
                code_load  <= 1'b1;
                code_value <= sample[9:7];
              end
            end else begin
              window_i <= window_total;
            end
          end
        end
      end
    end

endmodule
