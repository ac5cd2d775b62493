// ---------------------------------------------------------------------------
// kimpad_decimator.sv   Snapshot pairs, window counts and sums
// ---------------------------------------------------------------------------

module kimpad_decimator #(
  parameter int WINDOWS       = 16,
  parameter int SUM_BITS      = 17,
  parameter int CODE_SUM_BITS = 8,
  parameter int LOG_WINDOWS   = $clog2(WINDOWS)
) (
  input  logic                            clk_ref,
  input  logic                            rst_n,
  input  logic                            begin_conversion,
  input  logic                            complete,
  input  logic                            ready_rise,
  input  logic [9:0]                      snapshot_rise,
  input  logic                            ready_fall,
  input  logic [9:0]                      snapshot_fall,
  input  logic                            window_end,
  input  logic [3:0]                      code_pair,
  input  logic [3:0]                      code_step,
  output logic                            code_load,
  output logic [2:0]                      code_value,
  output logic signed [SUM_BITS-1:0]      sum_q,
  output logic signed [SUM_BITS-LOG_WINDOWS-1:0] frequency,
  output logic signed [SUM_BITS-1:0]      position,
  output logic [9:0]                      origin,
  output logic [CODE_SUM_BITS-1:0]        sum_code,
  output logic                            overrange,
  output logic                            miscount
);

  localparam int WRAP_BITS    = SUM_BITS - 10;
  localparam int SAMPLES      = 4 * WINDOWS + 1;
  localparam int SAMPLE_BITS  = $clog2(SAMPLES + 1);
  localparam int WEIGHT_BITS  = 12;
  localparam int FACTOR_BITS  = 11;

  // Stretch weight B[d] = round(1024 sin(e) / (1 + sin(e) + cos(e))),
  // e = d pi / 32, for the code step d of a window
  function automatic logic signed [WEIGHT_BITS-1:0] weight(input logic [3:0] step);
    case (step)
      4'd9:    weight = -12'sd571;
      4'd10:   weight = -12'sd446;
      4'd11:   weight = -12'sd342;
      4'd12:   weight = -12'sd254;
      4'd13:   weight = -12'sd178;
      4'd14:   weight = -12'sd112;
      4'd15:   weight = -12'sd53;
      4'd1:    weight =  12'sd48;
      4'd2:    weight =  12'sd92;
      4'd3:    weight =  12'sd132;
      4'd4:    weight =  12'sd170;
      4'd5:    weight =  12'sd205;
      4'd6:    weight =  12'sd238;
      4'd7:    weight =  12'sd270;
      default: weight =  12'sd0;
    endcase
  endfunction

  logic [1:0]                      sync_rise, sync_fall;
  logic                            seen_rise, seen_fall;
  logic                            paired;
  logic [9:0]                      sample;
  logic                            sample_valid;

  logic                            active;
  logic                            discard;
  logic                            have_origin;
  logic [1:0]                      quarter;
  logic [SAMPLE_BITS-1:0]          samples;
  logic [9:0]                      last;
  logic signed [WRAP_BITS-1:0]     wraps;
  logic signed [2:0]               window_wraps;
  logic signed [FACTOR_BITS-1:0]   stretched;
  logic [3:0]                      step_held;

  logic [9:0]                      step;
  logic                            borrow;
  logic signed [10:0]              difference;
  logic signed [1:0]               carry;
  logic                            take;
  logic signed [SUM_BITS-1:0]      sum_f;

  logic                            multiplying;
  logic [3:0]                      multiply_count;
  logic                            correction_due;
  logic signed [WEIGHT_BITS-1:0]   weight_held;
  logic signed [WEIGHT_BITS-1:0]   product_high;
  logic [FACTOR_BITS-1:0]          product_low;
  logic signed [WEIGHT_BITS-1:0]   partial;
  logic signed [WEIGHT_BITS-1:0]   partial_sum;
  logic signed [WEIGHT_BITS+1:0]   correction;

  logic                            q_subtract;
  logic signed [SUM_BITS-1:0]      q_addend;
  logic                            q_carry;
  logic                            q_update;
  logic signed [SUM_BITS-1:0]      f_addend;

  // ==========================================================================
  // Snapshot pair crossing
  // ==========================================================================

  // Each snapshot is held for a whole quarter, so one plain sample after
  // both synchronized toggles is stable. Flags left over from an earlier
  // conversion are dropped when the next one begins.
  assign paired = (sync_rise[1] ^ seen_rise) && (sync_fall[1] ^ seen_fall);

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      sync_rise    <= '0;
      sync_fall    <= '0;
      seen_rise    <= 1'b0;
      seen_fall    <= 1'b0;
      sample       <= '0;
      sample_valid <= 1'b0;
    end else begin
      sync_rise    <= {sync_rise[0], ready_rise};
      sync_fall    <= {sync_fall[0], ready_fall};
      sample_valid <= paired && !begin_conversion;
      if (begin_conversion || paired) begin
        seen_rise <= sync_rise[1];
        seen_fall <= sync_fall[1];
      end
      if (paired) sample <= snapshot_rise + snapshot_fall;
    end

  // ==========================================================================
  // Quarter counts
  // ==========================================================================

  // Consecutive samples are less than 512 apart, so the 10-bit difference
  // read as signed is the true count. carry follows the wraps of the
  // counter, which keeps the unwrapped position for the sum of I.
  assign {borrow, step} = {1'b0, sample} - {1'b0, last};
  assign difference     = 11'(signed'(step));
  assign carry          = (!step[9] &&  borrow) ? 2'sd1
                        : ( step[9] && !borrow) ? -2'sd1
                        :                         2'sd0;
  assign take           = active && sample_valid && !discard && have_origin;
  assign position       = {wraps, last};

  // sum_f starts at WINDOWS / 2, so its upper bits are the rounded mean.
  assign frequency = sum_f[SUM_BITS-1:LOG_WINDOWS];

  // ==========================================================================
  // Stretch product
  // ==========================================================================

  // B times (q1 - q3) by shift and add, one factor bit per tick, the sign
  // bit last with a subtraction.
  assign partial     = !product_low[0]                        ? '0
                     : multiply_count == 4'(FACTOR_BITS - 1) ? -weight_held
                     :                                         weight_held;
  assign partial_sum = product_high + partial;

  // ==========================================================================
  // Quadrature accumulator
  // ==========================================================================

  // One adder serves the quarter counts and the stretch correction. The
  // correction (2 B (q1 - q3) + 512) >>> 10 is the product shifted by nine
  // with bit 8 as the carry in, and it waits for a tick without a sample.
  assign q_subtract = quarter[0];
  assign q_update   = take || correction_due;
  assign correction = {product_high, product_low[FACTOR_BITS-1:9]};
  assign q_addend   = !take      ? SUM_BITS'(correction)
                    : q_subtract ? ~SUM_BITS'(difference)
                    :              SUM_BITS'(difference);
  assign q_carry    = take ? q_subtract : product_low[8];

  // F adds the difference of quarter 0 and takes away that of quarter 2,
  // which counts down.
  assign f_addend = quarter[1] ? ~SUM_BITS'(difference) : SUM_BITS'(difference);

  // ==========================================================================
  // Conversion
  // ==========================================================================

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      active         <= 1'b0;
      discard        <= 1'b0;
      have_origin    <= 1'b0;
      quarter        <= '0;
      samples        <= '0;
      last           <= '0;
      origin         <= '0;
      wraps          <= '0;
      window_wraps   <= '0;
      stretched      <= '0;
      step_held      <= '0;
      sum_q          <= '0;
      sum_f          <= '0;
      sum_code       <= '0;
      overrange      <= 1'b0;
      miscount       <= 1'b0;
      code_load      <= 1'b0;
      code_value     <= '0;
      multiplying    <= 1'b0;
      multiply_count <= '0;
      correction_due <= 1'b0;
      weight_held    <= '0;
      product_high   <= '0;
      product_low    <= '0;
    end else begin
      code_load <= 1'b0;

      if (begin_conversion) begin
        active         <= 1'b1;
        discard        <= 1'b1;
        have_origin    <= 1'b0;
        quarter        <= '0;
        samples        <= '0;
        wraps          <= '0;
        window_wraps   <= '0;
        sum_q          <= '0;
        sum_f          <= SUM_BITS'(WINDOWS / 2);
        sum_code       <= '0;
        overrange      <= 1'b0;
        miscount       <= 1'b0;
        multiplying    <= 1'b0;
        correction_due <= 1'b0;
      end else begin
        if (window_end) begin
          sum_code  <= sum_code + CODE_SUM_BITS'(code_pair);
          step_held <= code_step;
        end

        if (complete) begin
          active   <= 1'b0;
          miscount <= samples != SAMPLE_BITS'(SAMPLES);
        end

        // The first sample of a conversion comes from the arming step and
        // is dropped. The second is x0 of window 0.
        if (active && sample_valid) begin
          if (discard) begin
            discard <= 1'b0;
          end else if (!have_origin) begin
            have_origin <= 1'b1;
            samples     <= SAMPLE_BITS'(1);
            last        <= sample;
            origin      <= sample;
            code_load   <= 1'b1;
            code_value  <= sample[9:7];
          end
        end

        if (multiplying) begin
          product_high   <= partial_sum >>> 1;
          product_low    <= {partial_sum[0], product_low[FACTOR_BITS-1:1]};
          multiply_count <= multiply_count + 1'b1;
          if (multiply_count == 4'(FACTOR_BITS - 1)) begin
            multiplying    <= 1'b0;
            correction_due <= 1'b1;
          end
        end

        if (take) begin
          samples      <= samples + 1'b1;
          last         <= sample;
          quarter      <= quarter + 1'b1;
          wraps        <= wraps + WRAP_BITS'(carry);
          window_wraps <= window_wraps + 3'(carry);

          if (!quarter[0]) sum_f <= sum_f + f_addend + SUM_BITS'(quarter[1]);

          case (quarter)
            2'd1: stretched <= difference;
            2'd3: begin
              window_wraps   <= '0;
              code_load      <= 1'b1;
              code_value     <= sample[9:7];
              multiplying    <= 1'b1;
              multiply_count <= '0;
              weight_held    <= weight(step_held);
              product_high   <= '0;
              product_low    <= stretched + difference;
              if (window_wraps + 3'(carry) != 3'sd0) overrange <= 1'b1;
            end
            default: ;
          endcase
        end

        if (q_update) sum_q <= sum_q + q_addend + SUM_BITS'(q_carry);
        if (correction_due && !take) correction_due <= 1'b0;
      end
    end

endmodule
