// Code register of jamb-biquad: loads the f0 code and the Q code together on one clock edge
// (50 MHz) and drives the filter's code lines as static register outputs, the Q code already
// decoded into the extra-unit lines qh and ql of the mirror bank, and the trim beside them.
module biquad_ctrl (
  input  logic       clk,        // 50 MHz
  input  logic       rst_n,      // active low, asynchronous assertion
  input  logic       load,       // loads f0_in and q_in together
  input  logic [3:0] f0_in,
  input  logic [2:0] q_in,
  input  logic       trim_load,  // loads trim_in
  input  logic [3:0] trim_in,
  output logic [3:0] f0_code,    // IBA = IU (1 + f0_code)
  output logic [3:0] qh,         // extra units of the H cells
  output logic [3:0] ql,         // extra units of the L cells
  output logic [3:0] lead_trim   // lead servo reference, lt0 to lt3
);
  logic [3:0] kh, kl;

  biquad_qdecode u_qdecode (.q(q_in), .kh(kh), .kl(kl));

  // the decoded lines are registered, so every code line leaves a flip-flop and never glitches
  always_ff @(posedge clk or negedge rst_n) begin
    // reset to the 10 MHz and Q = 1 codes of the code table, a stable filter
    if (!rst_n) begin
      f0_code <= biquad_codes::F0_RESET;
      qh      <= biquad_codes::KH_RESET;
      ql      <= biquad_codes::KL_RESET;
    end else if (load) begin
      f0_code <= f0_in;
      qh      <= kh;
      ql      <= kl;
    end
  end

  // The trim has its own strobe, since a test floor sets it once for each die while f0 and Q are
  // loaded in use.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      lead_trim <= biquad_codes::LEAD_TRIM_RESET;
    else if (trim_load)
      lead_trim <= trim_in;
  end
endmodule
