// Real-number model of the IBAREF reference, with parameters per process corner from the core's fit.
module ibaref_model (
    input  logic [5:0] code,     // true code, as on the FSM's pins
    input  real        vdda,     // V
    input  real        temp_c,   // C
    input  int         corner,   // 0 tt, 1 ss, 2 ff
    output real        vref,     // V
    output logic       ready
);

  timeunit 1ns;
  timeprecision 1ps;

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;
  localparam real T_FIT = 300.15;  // K, the fit's reference temperature (27 C)
  localparam int CORNERS = 3;
  localparam int NAMES = 12;

  // PARAMETER TABLE
  real value[CORNERS][NAMES];
  bit  given[CORNERS][NAMES];
  bit  loaded = 1'b0;

  // Parameters of the active corner
  real v0, a1, a2, a3, a4, n0, n1, b, s;
  real v_start, v_release, t_delay;
  int  active = -1;

  // Icarus compares strings in if statements, not in case items.
  function automatic int corner_index(string name);
    string names[CORNERS] = '{"tt", "ss", "ff"};
    for (int index = 0; index < CORNERS; index++) if (name == names[index]) return index;
    return -1;
  endfunction

  function automatic int name_index(string name);
    string names[NAMES] = '{"v0", "a1", "a2", "a3", "a4", "n0", "n1", "b", "s", "v_start", "v_release", "t_delay"};
    for (int index = 0; index < NAMES; index++) if (name == names[index]) return index;
    return -1;
  endfunction

  function automatic string corner_name(int index);
    if (index == 0) return "tt";
    if (index == 1) return "ss";
    if (index == 2) return "ff";
    return $sformatf("%0d", index);
  endfunction

  // READING
  initial begin : read_parameters
    string path, text, corner_field, name_field, extra;
    real number;
    int fd, count, line, row, column;

    if (!$value$plusargs("ibaref_params=%s", path))
      $fatal(1, "ibaref_model: no parameter file, give +ibaref_params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "ibaref_model: cannot open %s", path);

    line = 0;
    while ($fgets(text, fd) > 0) begin
      line++;
      count = $sscanf(text, "%s %s %f %s", corner_field, name_field, number, extra);
      if (count <= 0) continue;
      if (count != 3) $fatal(1, "ibaref_model: %s line %0d is not CORNER NAME VALUE", path, line);
      row = corner_index(corner_field);
      column = name_index(name_field);
      if (row < 0) $fatal(1, "ibaref_model: %s line %0d names no corner: %s", path, line, corner_field);
      if (column < 0) $fatal(1, "ibaref_model: %s line %0d names no parameter: %s", path, line, name_field);
      if (given[row][column]) $fatal(1, "ibaref_model: %s gives %s %s twice", path, corner_field, name_field);
      if (number != number || number - number != 0.0)
        $fatal(1, "ibaref_model: %s gives %s %s as a non-finite number", path, corner_field, name_field);
      value[row][column] = number;
      given[row][column] = 1'b1;
    end
    $fclose(fd);

    // Inputs that the testbench sets at time 0 are in place after this wait.
    #0 loaded = 1'b1;
  end

  // CORNER SELECTION
  task automatic select(int index);
    if (index < 0 || index >= CORNERS) $fatal(1, "ibaref_model: corner %0d is not 0, 1 or 2", index);
    for (int column = 0; column < NAMES; column++)
      if (!given[index][column])
        $fatal(1, "ibaref_model: the parameter set of corner %s is missing or incomplete", corner_name(index));
    v0 = value[index][0];
    a1 = value[index][1];
    a2 = value[index][2];
    a3 = value[index][3];
    a4 = value[index][4];
    n0 = value[index][5];
    n1 = value[index][6];
    b = value[index][7];
    s = value[index][8];
    v_start = value[index][9];
    v_release = value[index][10];
    t_delay = value[index][11];
    if (b <= 0.0) $fatal(1, "ibaref_model: b of corner %s is not positive", corner_name(index));
    if (t_delay < 0.0) $fatal(1, "ibaref_model: t_delay of corner %s is negative", corner_name(index));
    if (v_release > v_start) $fatal(1, "ibaref_model: v_release of corner %s is above v_start", corner_name(index));
    active = index;
  endtask

  // START-UP AND RELEASE
  // Every rise through v_start while not ready restarts the delay, and a drop below v_release
  // clears ready at once. Each start is numbered and sent through a delayed nonblocking
  // assignment, so a start that was restarted or cancelled arrives with a stale number.
  int unsigned started = 0;
  int unsigned elapsed = 0;
  real vdda_before = 0.0;

  initial ready = 1'b0;

  always @(vdda or corner or loaded) begin
    if (loaded) begin
      if (corner != active) select(corner);
      if (vdda < v_release) begin
        ready = 1'b0;
        started++;
      end else if (vdda >= v_start && vdda_before < v_start && !ready) begin
        started++;
        elapsed <= #(t_delay * 1s) started;
      end
      vdda_before = vdda;
    end
  end

  always @(elapsed) if (elapsed == started) ready = 1'b1;

  // OUTPUT
  // The level at code 32 is a quartic in T - T_FIT, fitted to the core from 0 to 70 C in 10 C steps.
  // The core's bow is not a parabola, and a quadratic through three temperatures missed it by 1.5 mV
  // in between. A quartic follows it within a few tens of microvolts and assumes no sizes of the core.
  real t, dt, vt, n;

  always @(code or vdda or temp_c or ready or active) begin
    if (!ready) begin
      vref = 0.0;
    end else if ($isunknown(code)) begin
      // An unknown code gives NaN, so no checker can take it for a level.
      vref = $bitstoreal(64'h7ff8_0000_0000_0000);
    end else begin
      t = temp_c + 273.15;
      dt = t - T_FIT;
      vt = BOLTZMANN * t / CHARGE;
      n = n0 + n1 * dt;
      vref = v0 + a1 * dt + a2 * dt ** 2 + a3 * dt ** 3 + a4 * dt ** 4
           + n * vt * $ln((b + code) / (b + 32.0)) + s * (vdda - 1.5);
    end
  end

endmodule
