// =============================================================================
// map_small.v  Multiplexer, majority, equality and and-or-invert for mapping
// =============================================================================

module map_small (
  input  wire a,
  input  wire b,
  input  wire c,
  input  wire select,
  output wire mux,
  output wire majority,
  output wire same,
  output wire aoi
);

  assign mux      = select ? b : a;
  assign majority = (a & b) | (a & c) | (b & c);
  assign same     = ~(a ^ c);
  assign aoi      = ~((a & b) | c);

endmodule
