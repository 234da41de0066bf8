// Testbench that runs ibaref_model for the model_check bench: a code sweep or a VDDA playback.
module ibaref_model_tb;

  timeunit 1ns;
  timeprecision 1ps;

  logic [5:0] code = 6'd32;
  real vdda = 0.0;
  real temp_c = 27.0;
  int corner = 0;
  real vref;
  logic ready;

  ibaref_model dut (
      .code(code),
      .vdda(vdda),
      .temp_c(temp_c),
      .corner(corner),
      .vref(vref),
      .ready(ready)
  );

  // CODE SWEEP
  // VDDA steps from 0 to the level at time 0, and each code is held 1 us once ready is high.
  task automatic sweep(real level, real limit);
    vdda = level;
    fork
      wait (ready === 1'b1);
      #(limit * 1s);
    join_any
    disable fork;
    if (ready !== 1'b1) $fatal(1, "model_tb: ready still low %g s after VDDA rose to %g V", limit, level);
    $display("ready_at %.9e", $realtime * 1e-9);
    for (int value = 0; value < 64; value++) begin
      code = value[5:0];
      #1us;
      $display("vref %0d %.12e", value, vref);
    end
  endtask

  // VDDA PLAYBACK
  // Each line of the file is a time (s) and a VDDA level (V), held until the next line.
  task automatic playback(string path);
    string text, extra;
    int fd, count, line, points;
    real at, level;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model_tb: cannot open %s", path);
    line = 0;
    points = 0;
    while ($fgets(text, fd) > 0) begin
      line++;
      count = $sscanf(text, "%f %f %s", at, level, extra);
      if (count <= 0) continue;
      if (count != 2) $fatal(1, "model_tb: line %0d of the playback is not TIME VDDA", line);
      // Times are rounded to the 1 ps precision, so a step back of less than that is allowed.
      if (at * 1s < $realtime - 1ps) $fatal(1, "model_tb: line %0d of the playback goes back in time", line);
      if (at * 1s > $realtime) #(at * 1s - $realtime);
      vdda = level;
      points++;
    end
    $fclose(fd);
    if (points == 0) $fatal(1, "model_tb: the playback holds no points");
    $display("playback_end %.9e", $realtime * 1e-9);
  endtask

  always @(ready) $display("ready %.9e %0d", $realtime * 1e-9, ready);

  initial begin
    string path;
    real level, limit;
    if (!$value$plusargs("corner=%d", corner)) $fatal(1, "model_tb: give +corner=N");
    if (!$value$plusargs("temp_c=%f", temp_c)) $fatal(1, "model_tb: give +temp_c=C");
    if ($value$plusargs("playback=%s", path)) begin
      playback(path);
    end else begin
      if (!$value$plusargs("vdda=%f", level)) $fatal(1, "model_tb: give +vdda=V or +playback=FILE");
      if (!$value$plusargs("limit=%f", limit)) limit = 1.0;
      sweep(level, limit);
    end
    $finish;
  end

endmodule
