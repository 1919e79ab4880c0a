`timescale 1ns / 100ps

module sar_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        comp,
  output logic        sample,
  output logic        tps,
  output logic        drv_en,
  output logic        bps,
  output logic        cmp_en,
  output logic [10:0] dp,
  output logic [10:0] dn,
  output logic [15:0] dout,
  output logic        dvalid,
  output logic [9:0]  d_sar,
  output logic [4:0]  ones
);

  `include "ml_table.svh"

  localparam logic [4:0] LAST_CYCLE = 5'd31;
  localparam logic [4:0] TRACK_END = 5'd2;
  localparam logic [4:0] SAR_FIRST = 5'd3;
  localparam logic [4:0] SAR_LAST = 5'd12;
  localparam logic [4:0] REPEAT_LAST = 5'd30;
  localparam logic [15:0] CODE_MAX = 16'hffff;

  logic        idle;
  logic [4:0]  cycle;
  logic [9:0]  code;
  logic [9:0]  trial;
  logic        dummy;
  logic [4:0]  count;
  logic        frame_done;
  logic        track;
  logic        track_cut;
  logic        tps_hold;
  logic        tps_early;
  logic        last;
  logic [4:0]  next_cycle;
  logic signed [7:0]  offset;
  logic signed [17:0] estimate;
  logic [15:0] estimate_clamped;

  // sequencer
  // The first edge after reset holds the counter at 31, so the drivers are off
  // for one cycle before the first frame, as they are before every other frame.
  assign next_cycle = idle ? LAST_CYCLE : cycle + 5'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      idle <= 1'b1;
      cycle <= LAST_CYCLE;
      last <= 1'b0;
    end else begin
      idle <= 1'b0;
      cycle <= next_cycle;
      last <= (next_cycle == LAST_CYCLE);
    end
  end

  // analog control
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      track <= 1'b0;
      tps_hold <= 1'b1;
      drv_en <= 1'b1;
      cmp_en <= 1'b0;
    end else begin
      track <= (next_cycle <= TRACK_END);
      tps_hold <= (next_cycle < TRACK_END);
      drv_en <= (next_cycle >= SAR_FIRST && next_cycle <= REPEAT_LAST);
      cmp_en <= (next_cycle >= SAR_FIRST && next_cycle <= REPEAT_LAST);
    end
  end

  // TPS rises in the middle of cycle 31 and of the cycle that leaves reset. The
  // half cycle low recharges the top-plate gate doubler, and the top plates are
  // held before the bottom plates start tracking. SAMPLE falls half a cycle after
  // TPS so the top plates open first.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      track_cut <= 1'b0;
      tps_early <= 1'b0;
    end else begin
      track_cut <= (!idle && cycle == TRACK_END);
      tps_early <= (!idle && cycle == LAST_CYCLE);
    end
  end

  assign tps = tps_hold || tps_early;

  // BPS shorts the bottom-plate twins in the second half of cycle 31, after the
  // drivers have turned off. It opens on the edge that raises SAMPLE, and the
  // bootstrap's own delay keeps the sampling segments off until it has opened.
  // The cycle decode is registered, so BPS falls one gate after that edge and
  // not after the counter's carry chain.
  assign bps = tps_early && last;

  assign sample = track && !track_cut;

  // successive approximation
  assign trial = 10'h200 >> (cycle - SAR_FIRST);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= 10'h200;
      dummy <= 1'b0;
    end else if (!idle) begin
      if (cycle == TRACK_END) begin
        code <= 10'h200;
        dummy <= 1'b0;
      end else if (cycle >= SAR_FIRST && cycle <= SAR_LAST) begin
        code <= (comp ? code : code & ~trial) | (trial >> 1);
        dummy <= (cycle == SAR_LAST);
      end
    end
  end

  assign dp = {dummy, code};
  assign dn = {1'b1, ~code};

  // residue repeats
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= 5'd0;
      frame_done <= 1'b0;
    end else if (!idle) begin
      if (cycle == SAR_LAST)
        count <= 5'd0;
      else if (cycle > SAR_LAST && cycle <= REPEAT_LAST)
        count <= count + {4'd0, comp};
      frame_done <= (cycle == REPEAT_LAST);
    end
  end

  // estimate and output
  assign offset = ml_offset(count);
  assign estimate = $signed({2'b00, code, 6'b000000}) + $signed({{10{offset[7]}}, offset});
  assign estimate_clamped = estimate < 0 ? 16'h0000 :
                            estimate > $signed({2'b00, CODE_MAX}) ? CODE_MAX :
                            estimate[15:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dout <= 16'h0000;
      dvalid <= 1'b0;
      d_sar <= 10'd0;
      ones <= 5'd0;
    end else begin
      dvalid <= frame_done;
      if (frame_done) begin
        dout <= estimate_clamped;
        d_sar <= code;
        ones <= count;
      end
    end
  end

endmodule
