// Traga gain decoder

`timescale 1ns / 1ps

module traga_decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  code,
    input  logic        range,
    output logic [14:0] sel,
    output logic        rng,
    output logic        mute
);

  localparam logic [3:0] MUTE = 4'd15;

  // decode one-hot
  logic [14:0] sel_next;

  always_comb begin
    sel_next = '0;
    if (code != MUTE)
      sel_next[code] = 1'b1;
  end

  // register selects, range and mute
  // Every output comes straight from a flip-flop, so a select never glitches
  // between clock edges. Reset gives mute in the full range (rng = 1).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sel <= '0;
      rng <= 1'b1;
      mute <= 1'b1;
    end else begin
      sel <= sel_next;
      rng <= range;
      mute <= (code == MUTE);
    end
  end

endmodule
