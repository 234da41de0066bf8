// Self-checking testbench of the trim controller around the reference model.
`timescale 1us / 1ns

module fsm_bench_tb;

  localparam real HALF_PERIOD = 500.0;  // 1 kHz clock
  localparam real SUPPLY = 1.5;         // V
  localparam real TEMPERATURE = 27.0;   // C
  localparam int TYPICAL = 0;
  localparam int DONE_LIMIT = 20;       // cycles after START
  localparam int DONE_CYCLES = 13;      // DONE after START, with or without the code-0 check
  localparam int HOLD_CYCLES = 4;       // cycles watched after DONE
  localparam int READY_LIMIT = 500;     // polls of 100 us
  localparam logic [5:0] RESET_CODE = 6'd32;

  // CONTROLLER
  logic       clk;
  logic       rst_n;
  logic       start;
  logic       cmp_out;
  logic [5:0] code;
  logic       code5_n;
  logic       cmp_en;
  logic       cmp_clk;
  logic       done;
  logic       fail;

  ibaref_trim_fsm dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .start  (start),
      .cmp_out(cmp_out),
      .code   (code),
      .code5_n(code5_n),
      .cmp_en (cmp_en),
      .cmp_clk(cmp_clk),
      .done   (done),
      .fail   (fail)
  );

  // MODELS
  // The second instance is swept by the bench to read VREF at every code.
  real        vdda;
  real        vref;
  logic       ready;
  logic [5:0] table_code;
  real        table_vref;
  logic       table_ready;
  real        level[64];

  ibaref_model model (
      .code  (code),
      .vdda  (vdda),
      .temp_c(TEMPERATURE),
      .corner(TYPICAL),
      .vref  (vref),
      .ready (ready)
  );

  ibaref_model table_model (
      .code  (table_code),
      .vdda  (vdda),
      .temp_c(TEMPERATURE),
      .corner(TYPICAL),
      .vref  (table_vref),
      .ready (table_ready)
  );

  // COMPARATOR
  // The output is unknown whenever the comparator is switched on or off, so a
  // decision taken outside a strobe shows up as an unknown code.
  real vtarget;
  real offset;
  int  offset_codes[5] = '{0, 17, 31, 32, 62};
  real offset_fractions[4] = '{0.45, -0.45, 0.55, -0.55};  // of the step above the code

  always @(posedge cmp_clk)
    if (cmp_en === 1'b1) cmp_out <= (vref + offset > vtarget);

  always @(cmp_en) cmp_out <= 1'bx;

  // CLOCK AND START
  // A request raises START at the next falling edge and drops it one period later,
  // so START is high across exactly one rising edge.
  logic start_request;

  initial begin
    clk = 1'b0;
    forever #(HALF_PERIOD) clk = ~clk;
  end

  always @(negedge clk) begin
    start <= start_request;
    start_request = 1'b0;
  end

  // MONITORS
  int failures;
  int cases;
  string case_name;
  logic watch_outputs;
  int strobe_count;
  logic [5:0] strobe_codes[8];
  int fsm_clk_edges;
  int cmp_clk_edges;
  int done_rises;

  task automatic miss(input string reason);
    failures++;
    $display("miss at %0t: %s: %s", $realtime, case_name, reason);
  endtask

  always @(posedge cmp_clk) begin
    if (clk !== 1'b0) miss("cmp_clk rose while clk was high");
    if (strobe_count < $size(strobe_codes)) strobe_codes[strobe_count] = code;
    strobe_count++;
    cmp_clk_edges++;
  end

  always @(posedge dut.fsm_clk) fsm_clk_edges++;

  always @(posedge done) done_rises++;

  // Icarus gives a wrong $isunknown on a concatenation of three or more operands, so
  // the outputs are gathered in one vector first.
  logic [10:0] outputs;
  assign outputs = {code, code5_n, cmp_en, cmp_clk, done, fail};

  always @(clk)
    if (watch_outputs) begin
      #1;
      if ($isunknown(outputs))
        miss($sformatf("unknown output: code %b code5_n %b cmp_en %b cmp_clk %b done %b fail %b",
                       code, code5_n, cmp_en, cmp_clk, done, fail));
      else if (code5_n !== ~code[5]) miss("code5_n is not the inverse of code[5]");
    end

  // REFERENCE
  // The expected result comes from the model's own levels: the highest code whose
  // VREF plus the offset is below the target, and FAIL when the target lies outside
  // the levels of codes 0 and 63.
  function automatic int expected_code(input real target, input real comparator_offset);
    expected_code = 0;
    for (int index = 0; index < 64; index++)
      if (level[index] + comparator_offset < target) expected_code = index;
  endfunction

  function automatic logic expected_fail(input real target, input real comparator_offset);
    expected_fail = (target <= level[0] + comparator_offset) || (target >= level[63] + comparator_offset);
  endfunction

  function automatic real midpoint(input int index);
    midpoint = (level[index] + level[index+1]) / 2.0;
  endfunction

  function automatic real step(input int index);
    step = level[index+1] - level[index];
  endfunction

  // SEARCH STEPS
  // Returns just after the rising edge that samples START.
  task automatic request_start();
    start_request = 1'b1;
    @(negedge clk);
    @(posedge clk);
    #1;
  endtask

  // A case sets its target and comparator offset, then starts a search.
  task automatic open_case(input string name, input real target, input real comparator_offset);
    case_name = name;
    cases++;
    vtarget = target;
    offset = comparator_offset;
    request_start();
  endtask

  // Waits for DONE from the edge that sampled START, then checks the result and the strobes.
  task automatic finish_search(input real target, input real comparator_offset);
    int cycles;
    int expected;
    logic expected_flag;
    int expected_strobes;

    expected = expected_code(target, comparator_offset);
    expected_flag = expected_fail(target, comparator_offset);
    expected_strobes = (expected == 0) ? 7 : 6;

    @(posedge clk);
    #1;
    strobe_count = 0;
    done_rises = 0;
    cycles = 1;
    while (done !== 1'b1 && cycles < DONE_LIMIT) begin
      @(posedge clk);
      #1;
      cycles++;
    end

    if (done !== 1'b1) begin
      miss($sformatf("DONE still low %0d cycles after START", DONE_LIMIT));
      return;
    end
    if (cycles != DONE_CYCLES)
      miss($sformatf("DONE rose %0d cycles after START, expected %0d", cycles, DONE_CYCLES));
    if (done_rises != 1) miss($sformatf("DONE rose %0d times", done_rises));
    if (code !== expected[5:0]) miss($sformatf("code %0d, expected %0d", code, expected));
    if (fail !== expected_flag) miss($sformatf("FAIL %b, expected %b", fail, expected_flag));

    if (strobe_count != expected_strobes)
      miss($sformatf("%0d strobes, expected %0d", strobe_count, expected_strobes));
    for (int trial = 0; trial < 6 && trial < strobe_count; trial++)
      if (strobe_codes[trial][5-trial] !== 1'b1 || (strobe_codes[trial] & ((6'd1 << (5 - trial)) - 6'd1)) != 0)
        miss($sformatf("strobe %0d at code %0d, which is no trial of bit %0d", trial, strobe_codes[trial],
                       5 - trial));
    if (expected_strobes == 7 && strobe_count == 7 && strobe_codes[6] !== 6'd0)
      miss($sformatf("last strobe at code %0d, expected 0", strobe_codes[6]));
  endtask

  // After DONE the gated clock must stop, the comparator must be off and the result must hold.
  task automatic check_gate_closed();
    logic [5:0] held_code;
    logic held_fail;

    held_code = code;
    held_fail = fail;
    fsm_clk_edges = 0;
    cmp_clk_edges = 0;
    repeat (HOLD_CYCLES) begin
      @(negedge clk);
      #1;
      if (cmp_en !== 1'b0) miss("cmp_en high after DONE");
      @(posedge clk);
      #1;
      if (code !== held_code || fail !== held_fail || done !== 1'b1) miss("result changed after DONE");
    end
    if (fsm_clk_edges != 0) miss($sformatf("%0d edges of the gated clock after DONE", fsm_clk_edges));
    if (cmp_clk_edges != 0) miss($sformatf("%0d strobes after DONE", cmp_clk_edges));
  endtask

  function automatic bit at_reset_state();
    at_reset_state = code === RESET_CODE && code5_n === 1'b0 && cmp_en === 1'b0 && cmp_clk === 1'b0 &&
                     done === 1'b0 && fail === 1'b0;
  endfunction

  // CASES
  task automatic search_case(input string name, input real target, input real comparator_offset);
    open_case(name, target, comparator_offset);
    finish_search(target, comparator_offset);
    check_gate_closed();
  endtask

  // A second START is requested after the given number of rising edges of the first search.
  // The target moves only once that START is sampled, so the first search's decisions up to
  // then are its own.
  task automatic restart_case(input string name, input real first_target, input real target,
                              input int restart_after);
    open_case(name, first_target, 0.0);
    repeat (restart_after) @(posedge clk);
    #1;
    request_start();
    if (cmp_en !== 1'b1 || done !== 1'b0) miss("no search under way when the second START was sampled");
    vtarget = target;
    finish_search(target, 0.0);
    check_gate_closed();
  endtask

  // RST_N falls a quarter period into the given clock phase, is held for two cycles and
  // released. The controller must show its reset state at once and stay idle.
  task automatic reset_case(input string name, input real target, input int reset_after,
                            input bit low_phase, input bit strobe_expected);
    open_case(name, target, 0.0);
    repeat (reset_after) @(posedge clk);
    if (low_phase) @(negedge clk);
    #(HALF_PERIOD / 2);
    if (strobe_expected && cmp_clk !== 1'b1) miss("no strobe under way when RST_N fell");
    rst_n = 1'b0;
    #1;
    if (!at_reset_state()) miss("reset state not reached at once");

    cmp_clk_edges = 0;
    done_rises = 0;
    repeat (4) begin
      @(clk);
      #(HALF_PERIOD / 2);
      if (!at_reset_state()) miss("reset state lost while RST_N is low");
    end
    rst_n = 1'b1;
    repeat (8) begin
      @(clk);
      #(HALF_PERIOD / 2);
      if (!at_reset_state()) miss("controller left its reset state without START");
    end
    if (cmp_clk_edges != 0) miss($sformatf("%0d strobes during and after reset", cmp_clk_edges));
    if (done_rises != 0) miss("DONE rose during or after reset");
  endtask

  // SEQUENCE
  initial begin
    int polls;

    $timeformat(-3, 3, " ms", 0);
    failures = 0;
    cases = 0;
    case_name = "power-up";
    watch_outputs = 1'b0;
    start_request = 1'b0;
    rst_n = 1'bx;
    vdda = 0.0;
    vtarget = 0.0;
    offset = 0.0;
    table_code = '0;

    #1 rst_n = 1'b0;
    #(HALF_PERIOD) vdda = SUPPLY;
    polls = 0;
    while (!(ready === 1'b1 && table_ready === 1'b1) && polls < READY_LIMIT) begin
      #100;
      polls++;
    end
    if (!(ready === 1'b1 && table_ready === 1'b1))
      $fatal(1, "the model is not ready %0d us after VDDA rose", 100 * READY_LIMIT);

    // MODEL LEVELS
    for (int index = 0; index < 64; index++) begin
      table_code = index[5:0];
      #1;
      level[index] = table_vref;
    end
    for (int index = 0; index < 63; index++)
      if (!(level[index+1] > level[index]))
        $fatal(1, "model VREF does not rise from code %0d (%g V) to %0d (%g V)", index, level[index],
               index + 1, level[index+1]);
    if (!(level[0] > 0.0 && level[63] < SUPPLY))
      $fatal(1, "model VREF out of range: %g V at code 0, %g V at code 63", level[0], level[63]);

    @(negedge clk);
    rst_n = 1'b1;
    watch_outputs = 1'b1;
    @(posedge clk);
    #1;
    if (!at_reset_state()) miss("reset state not reached before the first search");

    // Targets halfway between adjacent codes, both ends included.
    for (int index = 0; index < 63; index++)
      search_case($sformatf("midpoint %0d-%0d", index, index + 1), midpoint(index), 0.0);

    // Targets half a step beyond the range.
    search_case("below code 0", level[0] - step(0) / 2.0, 0.0);
    search_case("above code 63", level[63] + step(62) / 2.0, 0.0);

    // Comparator offsets just inside and just outside half a step.
    foreach (offset_codes[position])
      foreach (offset_fractions[fraction])
        search_case($sformatf("midpoint %0d-%0d, offset %+.2f step", offset_codes[position],
                              offset_codes[position] + 1, offset_fractions[fraction]),
                    midpoint(offset_codes[position]),
                    offset_fractions[fraction] * step(offset_codes[position]));

    // START again during a search.
    restart_case("restart in the settling wait", midpoint(10), midpoint(50), 1);
    restart_case("restart at the first trial", midpoint(50), midpoint(10), 5);
    restart_case("restart in the search", midpoint(33), midpoint(31), 8);
    restart_case("restart at the last decision", midpoint(20), midpoint(62), 10);
    restart_case("restart at the code-0 check", level[0] - step(0) / 2.0, midpoint(0), 11);
    restart_case("restart from the code-0 check to the top", midpoint(0), level[63] + step(62) / 2.0, 11);

    // RST_N during a search, then a whole search.
    reset_case("reset in the settling wait", midpoint(40), 2, 1'b0, 1'b0);
    search_case("search after reset in the settling wait", midpoint(40), 0.0);
    reset_case("reset during a strobe", midpoint(25), 7, 1'b1, 1'b1);
    search_case("search after reset during a strobe", midpoint(25), 0.0);
    reset_case("reset between strobes", midpoint(45), 9, 1'b0, 1'b0);
    search_case("search after reset between strobes", midpoint(45), 0.0);
    reset_case("reset during the code-0 check", level[0] - step(0) / 2.0, 12, 1'b1, 1'b1);
    search_case("search after reset during the code-0 check", midpoint(0), 0.0);
    reset_case("reset after DONE", midpoint(62), 15, 1'b0, 1'b0);
    search_case("search after reset after DONE", midpoint(62), 0.0);

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
