// The symbol register: {en, pol} at each rising edge of clk (prf_clk) becomes
// the one-hot steering command of the next period. Each output is the Q of its
// own flip-flop, so none can glitch, and rst_n holds the off state.
module pulse_ctrl (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic pol,
  output logic s_pos,
  output logic s_neg,
  output logic s_off
);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      s_pos <= 1'b0;
      s_neg <= 1'b0;
      s_off <= 1'b1;
    end else begin
      s_pos <= en & pol;
      s_neg <= en & ~pol;
      s_off <= ~en;
    end
  end

endmodule
