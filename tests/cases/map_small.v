// =============================================================================
// map_small.v  Multiplexer and majority gate for library mapping
// =============================================================================

module map_small (
  input  wire a,
  input  wire b,
  input  wire c,
  input  wire select,
  output wire mux,
  output wire majority
);

  assign mux      = select ? b : a;
  assign majority = (a & b) | (a & c) | (b & c);

endmodule
