// pulse_ctrl against its reference model: directed cases, then a seeded random run
`timescale 1ps / 100fs

module pulse_ctrl_tb;

  localparam real PERIOD = 8013.0;          // prf_clk, 124.8 MHz
  localparam real SETTLE = 100.0;           // check point after an event
  localparam int RANDOM_CYCLES = 10000;
  localparam int SEED = 20261223;

  // {en, pol} of consecutive periods, first in the low bits
  localparam logic [19:0] SEQUENCE = {2'b10, 2'b10, 2'b11, 2'b11, 2'b01,
                                      2'b10, 2'b00, 2'b11, 2'b10, 2'b11};

  logic clk = 1'b0;
  logic rst_n, en, pol;
  logic s_pos, s_neg, s_off;

  pulse_ctrl dut (.clk, .rst_n, .en, .pol, .s_pos, .s_neg, .s_off);

  always #(PERIOD / 2) clk = ~clk;

  // reference model
  // The symbol held in a period is the {en, pol} seen at the period's rising
  // edge, unless rst_n has been low at or since that edge.
  typedef enum {OFF, POS, NEG} symbol_t;

  function automatic symbol_t decode(logic enable, logic polarity);
    case ({enable, polarity})
      2'b11:         return POS;
      2'b10:         return NEG;
      2'b00, 2'b01:  return OFF;
      default:       return OFF;
    endcase
  endfunction

  function automatic logic [2:0] outputs_of(symbol_t symbol);   // {s_pos, s_neg, s_off}
    case (symbol)
      POS:     return 3'b100;
      NEG:     return 3'b010;
      default: return 3'b001;
    endcase
  endfunction

  realtime last_edge = -1.0, last_reset = -1.0;
  logic edge_en, edge_pol, edge_rst_n;
  bit inputs_known = 0;

  always @(posedge clk) begin
    last_edge = $realtime;
    edge_en = en;
    edge_pol = pol;
    edge_rst_n = rst_n;
    inputs_known = ^{en, pol} !== 1'bx;
  end

  always @(negedge rst_n) last_reset = $realtime;

  function automatic bit model_known();
    return rst_n === 1'b0 || last_reset >= last_edge || edge_rst_n === 1'b0 || inputs_known;
  endfunction

  function automatic logic [2:0] model_outputs();
    if (rst_n === 1'b0 || last_reset >= last_edge || edge_rst_n === 1'b0)
      return outputs_of(OFF);
    return outputs_of(decode(edge_en, edge_pol));
  endfunction

  // comparison
  int failures = 0, checks = 0;

  task automatic compare(string where);
    logic [2:0] want, got;
    if (!model_known())
      return;
    want = model_outputs();
    got = {s_pos, s_neg, s_off};
    checks++;
    for (int i = 0; i < 3; i++)
      if (got[i] !== want[i])
        failures++;
    if (got !== want && failures <= 30)
      $display("mismatch at %0.1f ps (%s): s_pos s_neg s_off %b, model %b",
               $realtime, where, got, want);
  endtask

  // Every period is checked just after its rising edge and just before the
  // next one, and every reset just after it falls.
  always @(posedge clk) begin
    #(SETTLE) compare("after edge");
    #(PERIOD - 2 * SETTLE) compare("before edge");
  end

  always @(negedge rst_n) #(SETTLE) compare("after reset");

  // stimulus
  task automatic symbol_next(logic enable, logic polarity);
    @(negedge clk);
    en = enable;
    pol = polarity;
  endtask

  int seed = SEED;
  bit random_done = 0;
  int reset_edges;
  real reset_offset, reset_release;

  function automatic int pick(int count);
    return ($random(seed) & 32'h7fff_ffff) % count;
  endfunction

  initial begin
    // power-up in reset, inputs unknown
    rst_n = 1'b0;
    en = 1'bx;
    pol = 1'bx;
    repeat (2) @(posedge clk);

    // release mid-period with the inputs driven
    @(negedge clk);
    en = 1'b0;
    pol = 1'b0;
    #(PERIOD / 4) rst_n = 1'b1;

    // each en/pol combination, held two periods
    for (int code = 0; code < 4; code++) begin
      symbol_next(code[1], code[0]);
      @(negedge clk);
    end

    // back to back: every change of symbol in consecutive periods
    for (int i = 0; i < 10; i++)
      symbol_next(SEQUENCE[2 * i + 1], SEQUENCE[2 * i]);

    // reset mid-period with a pulse in progress, held over two edges
    symbol_next(1'b1, 1'b1);
    @(posedge clk);
    #(PERIOD * 0.37) rst_n = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    symbol_next(1'b1, 1'b0);

    // reset falling exactly at a rising edge that samples a pulse
    symbol_next(1'b1, 1'b1);
    @(posedge clk) rst_n = 1'b0;
    @(negedge clk) rst_n = 1'b1;

    // a short reset between two edges
    symbol_next(1'b1, 1'b0);
    @(posedge clk);
    #(PERIOD * 0.2) rst_n = 1'b0;
    #(PERIOD * 0.1) rst_n = 1'b1;
    symbol_next(1'b1, 1'b1);
    @(negedge clk);

    // seeded random run: symbols change at the falling edge; now and then a
    // reset falls anywhere in the period (at the rising edge too), stays over
    // up to three edges and is released 0.5 to 0.8 periods after an edge
    fork
      for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++)
        symbol_next(pick(2), pick(2));
      while (!random_done) begin
        repeat (pick(80)) @(posedge clk);
        reset_edges = pick(4);
        reset_offset = pick(4) == 0 ? 0.0 : PERIOD * (1 + pick(999)) / 1000.0;
        reset_release = PERIOD * pick(300) / 1000.0;
        @(posedge clk);
        #(reset_offset) rst_n = 1'b0;
        repeat (reset_edges) @(posedge clk);
        @(negedge clk);
        #(reset_release) rst_n = 1'b1;
      end
    join_any
    random_done = 1;
    wait (rst_n === 1'b1);
    repeat (2) @(posedge clk);
    #(SETTLE);

    // a bench that compared too little has not passed
    if (checks < 2 * RANDOM_CYCLES) begin
      $display("only %0d check points", checks);
      failures++;
    end
    $display("check points %0d at %0.1f ns", checks, $realtime / 1000);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
