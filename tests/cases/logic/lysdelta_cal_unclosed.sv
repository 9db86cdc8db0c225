// lysdelta bias calibration search with its module left open
`timescale 1ns/1ps

module lysdelta_cal (
  input  logic       clk,
  input  logic       start,
  input  logic       cmp,
  output logic [5:0] code,
  output logic       done,
  output logic       ren,
  output logic       cen
);
  assign code = 6'b100000;
