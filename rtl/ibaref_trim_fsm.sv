// Successive-approximation trim controller for the IBAREF reference.
module ibaref_trim_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp_out,   // 1 when VREF is above VTARGET
    output logic [5:0] code,      // true code to the pins
    output logic       code5_n,   // bit 5 inverted for the core
    output logic       cmp_en,
    output logic       cmp_clk,
    output logic       done,
    output logic       fail
);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    SEARCH,
    CHECK,
    RELEASE,
    FINISHED
  } state_t;

  localparam logic [5:0] RESET_CODE = 6'b100000;
  // The comparator hands its input pair from VTARGET to VREF on a slow ramp that ends 3.5 ms
  // after cmp_en rises at ss, 0 C, and 4.4 ms on a slow mismatch sample, so the first strobe
  // comes 5.5 cycles after it.
  localparam int SETTLE_CYCLES = 5;

  state_t     state;
  logic [2:0] settle_count;
  logic [5:0] trial_bit;
  logic       strobe;
  logic       start_sampled;
  logic       start_previous;
  logic       start_rise;
  logic       gate_enable;
  logic       fsm_clk;
  logic       strobe_clk;
  logic [5:0] decided_code;

  // START EDGE
  // These two flops run on the free clock, so a start that arrives after the
  // gate has closed still opens it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_sampled  <= 1'b0;
      start_previous <= 1'b0;
    end else begin
      start_sampled  <= start;
      start_previous <= start_sampled;
    end
  end

  assign start_rise = start_sampled & ~start_previous;

  // CLOCK GATES
  assign gate_enable = (state != FINISHED) | start_rise;

  ibaref_clock_gate fsm_gate (
      .clk      (clk),
      .enable   (gate_enable),
      .gated_clk(fsm_clk)
  );

  // The strobe gate runs on the inverted clock, so cmp_clk rises on the falling
  // edge of clk and falls on the next rising edge.
  ibaref_clock_gate strobe_gate (
      .clk      (~clk),
      .enable   (strobe),
      .gated_clk(strobe_clk)
  );

  // A reset clears cmp_en at once, which ends a strobe under way and keeps the
  // stale latch from starting another one before the next rising edge.
  assign cmp_clk = strobe_clk & cmp_en;

  // DECISION
  assign decided_code = cmp_out ? (code & ~trial_bit) : code;

  // SEQUENCE
  always_ff @(posedge fsm_clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      settle_count <= '0;
      trial_bit    <= '0;
      code         <= RESET_CODE;
      strobe       <= 1'b0;
      cmp_en       <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
    end else if (start_rise) begin
      state        <= SETTLE;
      settle_count <= '0;
      trial_bit    <= '0;
      code         <= RESET_CODE;
      strobe       <= 1'b0;
      cmp_en       <= 1'b1;
      done         <= 1'b0;
      fail         <= 1'b0;
    end else begin
      unique case (state)
        IDLE, FINISHED: ;

        SETTLE: begin
          settle_count <= settle_count + 3'd1;
          if (settle_count == 3'(SETTLE_CYCLES - 1)) begin
            state     <= SEARCH;
            trial_bit <= 6'b100000;
            code      <= 6'b100000;
            strobe    <= 1'b1;
          end
        end

        SEARCH: begin
          trial_bit <= trial_bit >> 1;
          code      <= decided_code | (trial_bit >> 1);
          if (trial_bit[0]) begin
            // A search that ends at code 0 never compared code 0 itself.
            if (decided_code == 6'd0) begin
              state <= CHECK;
            end else begin
              state  <= RELEASE;
              strobe <= 1'b0;
            end
          end
        end

        // The comparator is switched off a cycle after the final code, so the core's step to
        // that code and the comparator's own step at turn-off do not add up.
        RELEASE: begin
          state  <= FINISHED;
          cmp_en <= 1'b0;
          done   <= 1'b1;
          fail   <= &code;
        end

        CHECK: begin
          state  <= FINISHED;
          strobe <= 1'b0;
          cmp_en <= 1'b0;
          done   <= 1'b1;
          fail   <= cmp_out;
        end

        default: state <= IDLE;
      endcase
    end
  end

  assign code5_n = ~code[5];

endmodule
