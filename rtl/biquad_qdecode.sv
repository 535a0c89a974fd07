// Q decoder of jamb-biquad: extra-unit lines of the H cells (kh) and the L cells (kl) for each
// Q code, the same table as benches/codes.inc. q = 3 is the Q = 1 code (no extra units).
module biquad_qdecode (
  input  logic [2:0] q,
  output logic [3:0] kh,
  output logic [3:0] kl
);
  always_comb begin
    case (q)
      3'd0: begin kh = 4'd0; kl = 4'd6; end
      3'd1: begin kh = 4'd0; kl = 4'd3; end
      3'd2: begin kh = 4'd0; kl = 4'd2; end
      3'd3: begin kh = 4'd0; kl = 4'd0; end
      3'd4: begin kh = 4'd1; kl = 4'd0; end
      3'd5: begin kh = 4'd2; kl = 4'd0; end
      3'd6: begin kh = 4'd5; kl = 4'd0; end
      3'd7: begin kh = 4'd8; kl = 4'd0; end
      default: begin kh = 4'bxxxx; kl = 4'bxxxx; end
    endcase
  end
endmodule
