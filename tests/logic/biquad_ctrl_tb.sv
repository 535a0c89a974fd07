`timescale 1ns / 1ps

module biquad_ctrl_tb;
  localparam int PERIOD = 20;
  localparam int CYCLE_LIMIT = 1000;
  localparam int SHOWN = 10;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;  // starts high, so that the first assertion is an edge
  logic       load = 1'b0;
  logic [3:0] f0_in = 4'bx;
  logic [2:0] q_in = 3'bx;
  logic       trim_load = 1'b0;
  logic [3:0] trim_in = 4'bx;
  logic [3:0] f0_code, qh, ql, lead_trim;

  biquad_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // code table of the analog benches
  logic [3:0] kh_table [8];
  logic [3:0] kl_table [8];
  logic [3:0] trim_table [16];
  logic [3:0] f0_reset, trim_reset;
  logic [2:0] q_reset;

  task automatic read_table(input string path);
    int fd, found, q, trim;
    real f0_value, q_value, trim_value;
    real bits [8];
    reg [8*256-1:0] line;
    bit seen [8];
    bit trim_seen [16];
    bit reset_seen;

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "cannot open the code table %s", path);
    while ($fgets(line, fd) > 0) begin
      if ($sscanf(line, "reset f0 %f q %f trim %f", f0_value, q_value, trim_value) == 3) begin
        if (reset_seen || f0_value != $floor(f0_value) || f0_value < 0 || f0_value > 15
            || q_value != $floor(q_value) || q_value < 0 || q_value > 7
            || trim_value != $floor(trim_value) || trim_value < 0 || trim_value > 15)
          $fatal(1, "reset codes in %s are repeated or not codes: %0s", path, line);
        f0_reset = int'(f0_value);
        q_reset = int'(q_value);
        trim_reset = int'(trim_value);
        reset_seen = 1;
      end else if ($sscanf(line, "q %d qh %f %f %f %f ql %f %f %f %f", q, bits[7], bits[6], bits[5],
                           bits[4], bits[3], bits[2], bits[1], bits[0]) == 9) begin
        if (q < 0 || q > 7 || seen[q])
          $fatal(1, "Q code %0d in %s is repeated or out of range", q, path);
        for (int i = 0; i < 8; i++)
          if (bits[i] != 0.0 && bits[i] != 1.0)
            $fatal(1, "line %0d of Q code %0d in %s is %f, not a logic level", i, q, path, bits[i]);
        kh_table[q] = {bits[7] == 1.0, bits[6] == 1.0, bits[5] == 1.0, bits[4] == 1.0};
        kl_table[q] = {bits[3] == 1.0, bits[2] == 1.0, bits[1] == 1.0, bits[0] == 1.0};
        seen[q] = 1;
      end else if ($sscanf(line, "trim %d lt %f %f %f %f", trim, bits[3], bits[2], bits[1], bits[0]) == 5) begin
        if (trim < 0 || trim > 15 || trim_seen[trim])
          $fatal(1, "lead trim code %0d in %s is repeated or out of range", trim, path);
        for (int i = 0; i < 4; i++)
          if (bits[i] != 0.0 && bits[i] != 1.0)
            $fatal(1, "line %0d of lead trim code %0d in %s is %f, not a logic level", i, trim, path, bits[i]);
        trim_table[trim] = {bits[3] == 1.0, bits[2] == 1.0, bits[1] == 1.0, bits[0] == 1.0};
        trim_seen[trim] = 1;
      end else begin
        $fatal(1, "line of %s not understood: %0s", path, line);
      end
    end
    $fclose(fd);

    if (!reset_seen)
      $fatal(1, "no reset codes in %s", path);
    for (int i = 0; i < 8; i++)
      if (!seen[i])
        $fatal(1, "Q code %0d is missing from %s", i, path);
    for (int i = 0; i < 16; i++)
      if (!trim_seen[i])
        $fatal(1, "lead trim code %0d is missing from %s", i, path);
  endtask

  // reference model
  logic [3:0] model_f0, model_qh, model_ql, model_trim;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      model_f0 <= f0_reset;
      model_qh <= kh_table[q_reset];
      model_ql <= kl_table[q_reset];
    end else if (load) begin
      model_f0 <= f0_in;
      model_qh <= kh_table[q_in];
      model_ql <= kl_table[q_in];
    end

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      model_trim <= trim_table[trim_reset];
    else if (trim_load)
      model_trim <= trim_table[trim_in];

  // comparison after every edge
  int checks = 0, failures = 0, unknown_outputs = 0;
  bit checking = 0;

  task automatic compare(input string edge_name);
    int wrong;
    checks++;
    wrong = (f0_code !== model_f0) + (qh !== model_qh) + (ql !== model_ql) + (lead_trim !== model_trim);
    if (wrong > 0) begin
      if (failures < SHOWN)
        $display("mismatch after %0s at %0t ns: f0_code %b qh %b ql %b lead_trim %b, model %b %b %b %b",
                 edge_name, $time, f0_code, qh, ql, lead_trim, model_f0, model_qh, model_ql, model_trim);
      failures += wrong;
    end
  endtask

  // $isunknown on the concatenation gives wrong answers in Icarus, so every bit is tested alone
  task automatic count_unknown(input string when);
    logic [15:0] lines;
    lines = {f0_code, qh, ql, lead_trim};
    for (int i = 0; i < 16; i++)
      if (lines[i] === 1'bx || lines[i] === 1'bz) begin
        if (unknown_outputs < SHOWN)
          $display("unknown output bit %0d (%b) %0s at %0t ns", i, lines[i], when, $time);
        unknown_outputs++;
      end
  endtask

  always @(posedge clk) if (checking) #2 compare("rising clock");
  always @(negedge clk) if (checking) #2 compare("falling clock");

  always @(negedge rst_n) begin
    checking = 1;
    #1 compare("reset assertion");
    count_unknown("after reset assertion");
  end

  always @(posedge rst_n)
    if (checking) begin
      #1 compare("reset release");
      count_unknown("after reset release");
    end

  // coverage of the loads
  bit loaded_f0 [16];
  bit loaded_q [8];
  bit loaded_trim [16];
  int cycles = 0;

  always @(posedge clk) begin
    cycles++;
    if (cycles > CYCLE_LIMIT)
      $fatal(1, "the bench ran past %0d cycles", CYCLE_LIMIT);
    if (rst_n && load) begin
      loaded_f0[f0_in] = 1;
      loaded_q[q_in] = 1;
    end
    if (rst_n && trim_load)
      loaded_trim[trim_in] = 1;
  end

  // stimulus, changed on falling edges; the inputs of a strobe that stays low move away from
  // what was loaded, so that a load on the wrong strobe shows
  task automatic put(input logic [3:0] f0, input logic [2:0] q);
    @(negedge clk);
    f0_in = f0;
    q_in = q;
    load = 1'b1;
    trim_in = ~trim_in;
    trim_load = 1'b0;
  endtask

  task automatic put_trim(input logic [3:0] trim);
    @(negedge clk);
    f0_in = ~f0_in;
    q_in = ~q_in;
    load = 1'b0;
    trim_in = trim;
    trim_load = 1'b1;
  endtask

  task automatic put_both(input logic [3:0] f0, input logic [2:0] q, input logic [3:0] trim);
    @(negedge clk);
    f0_in = f0;
    q_in = q;
    load = 1'b1;
    trim_in = trim;
    trim_load = 1'b1;
  endtask

  task automatic hold(input int count);
    for (int i = 0; i < count; i++) begin
      @(negedge clk);
      load = 1'b0;
      f0_in = ~f0_in;
      q_in = ~q_in;
      trim_load = 1'b0;
      trim_in = ~trim_in;
    end
  endtask

  // asserted and released between clock edges to show the asynchronous assertion
  task automatic reset_pulse(input int count);
    @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b0;
    repeat (count) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;
  endtask

  initial begin
    string codes;

    if (!$value$plusargs("codes=%s", codes))
      $fatal(1, "no code table given (+codes=FILE)");
    read_table(codes);

    // reset with unknown inputs
    repeat (2) @(posedge clk);
    reset_pulse(2);
    hold(3);

    // trim codes ascending, then held through the f0 and Q codes, ascending
    for (int trim = 0; trim < 16; trim++) begin
      put_trim(trim);
      hold(1);
    end
    for (int f0 = 0; f0 < 16; f0++) begin
      put(f0, 0);
      hold(1);
    end
    for (int q = 0; q < 8; q++) begin
      put(15, q);
      hold(1);
    end

    // reset while both loads are strobed
    put_both(9, 5, 12);
    reset_pulse(3);
    hold(2);

    // descending, the trim loaded on the same edges as f0 and Q
    for (int f0 = 15; f0 >= 0; f0--) begin
      put_both(f0, 7, f0);
      hold(1);
    end
    for (int q = 7; q >= 0; q--) begin
      put(0, q);
      hold(1);
    end

    // every pair, f0 and q changing together on back-to-back loads
    put_trim(9);
    for (int i = 0; i < 128; i++)
      put(i % 16, (i + i / 16) % 8);
    hold(2);
    for (int i = 127; i >= 0; i--)
      put(i % 16, (i + i / 16) % 8);
    hold(2);

    // back-to-back trim loads, each changing at least one line
    for (int i = 0; i < 16; i++)
      put_trim((7 * i + 3) % 16);
    hold(2);

    // a reset returns the trim to the typical code
    put_trim(1);
    hold(1);
    reset_pulse(1);
    hold(2);

    for (int i = 0; i < 16; i++)
      if (!loaded_f0[i])
        $fatal(1, "f0 code %0d was never loaded", i);
    for (int i = 0; i < 8; i++)
      if (!loaded_q[i])
        $fatal(1, "Q code %0d was never loaded", i);
    for (int i = 0; i < 16; i++)
      if (!loaded_trim[i])
        $fatal(1, "lead trim code %0d was never loaded", i);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end
endmodule
