`timescale 1ns / 100ps

module sar_ctrl_cosim (
  input  wire [2:0]  from_analog,
  output wire [26:0] to_core,
  output wire [31:0] to_pins
);

  wire        sample;
  wire        tps;
  wire        drv_en;
  wire        bps;
  wire        cmp_en;
  wire [10:0] dp;
  wire [10:0] dn;
  wire [15:0] dout;
  wire        dvalid;
  wire [9:0]  d_sar;
  wire [4:0]  ones;

  sar_ctrl controller (
    .clk(from_analog[2]),
    .rst_n(from_analog[1]),
    .comp(from_analog[0]),
    .sample(sample),
    .tps(tps),
    .drv_en(drv_en),
    .bps(bps),
    .cmp_en(cmp_en),
    .dp(dp),
    .dn(dn),
    .dout(dout),
    .dvalid(dvalid),
    .d_sar(d_sar),
    .ones(ones)
  );

  // The Icarus shim of d_cosim carries at most 32 bits a port, so the outputs
  // are split in two. Ports follow each other in the node vector, leftmost bit first.
  // d_cosim holds every output at 0 until Icarus has run, which is after the DC
  // operating point. Outputs that are high in reset therefore leave inverted and
  // pass an inverting bridge, so the operating point sees the reset state.
  // RESET_CORE must match the reset values in sar_ctrl and the bridges in the
  // cosim netlist.
  localparam logic [26:0] RESET_CORE = {1'b0, 1'b1, 1'b1, 1'b0, 1'b0, 11'b010_0000_0000, 11'b101_1111_1111};

  assign to_core = {sample, tps, drv_en, bps, cmp_en, dp, dn} ^ RESET_CORE;
  assign to_pins = {dout, dvalid, d_sar, ones};

endmodule
