`timescale 1ns / 1ps

module logic_tb;

  localparam realtime HALF_PERIOD = 15.625;
  localparam realtime SETTLE = 8.0;
  localparam realtime SKEW = 1.0;
  localparam int OUTPUTS = 11;
  localparam int FULL_REPORTS = 5;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        comp = 1'b0;
  logic        sample;
  logic        tps;
  logic        drv_en;
  logic        bps;
  logic        cmp_en;
  logic [10:0] dp;
  logic [10:0] dn;
  logic [15:0] dout;
  logic        dvalid;
  logic [9:0]  d_sar;
  logic [4:0]  ones;

  sar_ctrl dut (.*);

  always #(HALF_PERIOD) clk = ~clk;

  typedef struct packed {
    logic        sample;
    logic        tps;
    logic        drv_en;
    logic        bps;
    logic        cmp_en;
    logic [10:0] dp;
    logic [10:0] dn;
    logic [15:0] dout;
    logic        dvalid;
    logic [9:0]  d_sar;
    logic [4:0]  ones;
  } outputs_t;

  int failures = 0;
  int comparisons = 0;
  int unknown_outputs = 0;
  int frames = 0;
  int failed_instants = 0;
  bit reset_seen = 1'b0;

  int file;
  int cycles;
  int row;
  string path;
  string line;
  logic rst_value;
  logic comp_value;
  outputs_t high;
  outputs_t low;

  always @(negedge rst_n) reset_seen = 1'b1;

  function automatic string name(input int index);
    case (index)
      0: name = "sample";
      1: name = "tps";
      2: name = "drv_en";
      3: name = "bps";
      4: name = "cmp_en";
      5: name = "dp";
      6: name = "dn";
      7: name = "dout";
      8: name = "dvalid";
      9: name = "d_sar";
      default: name = "ones";
    endcase
  endfunction

  function automatic logic [15:0] field(input outputs_t value, input int index);
    case (index)
      0: field = value.sample;
      1: field = value.tps;
      2: field = value.drv_en;
      3: field = value.bps;
      4: field = value.cmp_en;
      5: field = value.dp;
      6: field = value.dn;
      7: field = value.dout;
      8: field = value.dvalid;
      9: field = value.d_sar;
      default: field = value.ones;
    endcase
  endfunction

  function automatic int unknown_bits(input outputs_t value);
    int count = 0;
    for (int i = 0; i < $bits(outputs_t); i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        count++;
    return count;
  endfunction

  task automatic check(input int cycle, input string half, input outputs_t expected);
    outputs_t value;
    bit full;
    bit differs;
    value = {sample, tps, drv_en, bps, cmp_en, dp, dn, dout, dvalid, d_sar, ones};

    // outputs are unknown until reset is first asserted, so X and Z count only from then on
    if (reset_seen)
      unknown_outputs += unknown_bits(value);

    comparisons += OUTPUTS;
    if (value === expected)
      return;

    full = failed_instants < FULL_REPORTS;
    failed_instants++;
    if (full)
      $display("mismatch: cycle %0d %s at %0t ps", cycle, half, $time);
    for (int i = 0; i < OUTPUTS; i++) begin
      differs = field(value, i) !== field(expected, i);
      if (differs)
        failures++;
      if (full && differs)
        $display("  %-7s got %h expected %h  <-", name(i), field(value, i), field(expected, i));
      else if (full)
        $display("  %-7s got %h expected %h", name(i), field(value, i), field(expected, i));
      else if (differs)
        $display("mismatch: cycle %0d %s %s got %h expected %h", cycle, half, name(i),
                 field(value, i), field(expected, i));
    end
  endtask

  // one row: rst_n comp, the outputs before the falling edge, the outputs before the next rising edge
  task automatic read_row();
    int fields;
    if ($fgets(line, file) == 0)
      $fatal(1, "logic_tb: %s ends at row %0d of %0d", path, row, cycles);
    fields = $sscanf(line, "%h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h",
                     rst_value, comp_value,
                     high.sample, high.tps, high.drv_en, high.bps, high.cmp_en, high.dp, high.dn,
                     high.dout, high.dvalid, high.d_sar, high.ones,
                     low.sample, low.tps, low.drv_en, low.bps, low.cmp_en, low.dp, low.dn,
                     low.dout, low.dvalid, low.d_sar, low.ones);
    if (fields != 2 + 2 * OUTPUTS)
      $fatal(1, "logic_tb: %s row %0d has %0d fields, expected %0d", path, row, fields, 2 + 2 * OUTPUTS);
  endtask

  initial begin
    if (!$value$plusargs("cases=%s", path))
      $fatal(1, "logic_tb: no +cases=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "logic_tb: cannot open %s", path);

    // header comments, then the row count
    cycles = -1;
    while (cycles < 0) begin
      if ($fgets(line, file) == 0)
        $fatal(1, "logic_tb: %s has no cycles line", path);
      if (line.substr(0, 0) != "#")
        if ($sscanf(line, "cycles %d", cycles) != 1 || cycles <= 0)
          $fatal(1, "logic_tb: %s: expected a cycles line, read %s", path, line);
    end

    for (row = 0; row < cycles; row++) begin
      read_row();
      if (row == 0 && rst_value !== 1'b0)
        $fatal(1, "logic_tb: %s must start in reset", path);

      // reset and decisions change between edges, outputs are read just before each edge
      @(posedge clk);
      #(SETTLE) rst_n = rst_value;
      #(HALF_PERIOD - SETTLE - SKEW) check(row, "high", high);
      @(negedge clk);
      #(SETTLE) comp = comp_value;
      #(HALF_PERIOD - SETTLE - SKEW) check(row, "low", low);

      if (high.dvalid === 1'b1)
        frames++;
    end

    while ($fgets(line, file) != 0)
      if (line.len() > 1)
        $fatal(1, "logic_tb: %s holds more than %0d rows", path, cycles);
    $fclose(file);

    $display("frames = %0d", frames);
    $display("comparisons = %0d", comparisons);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
