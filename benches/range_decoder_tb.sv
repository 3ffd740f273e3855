// ==============================================================================
// range_decoder_tb.sv                  Range decoder self-checking testbench
// ==============================================================================

`timescale 1ns / 1ps

module range_decoder_tb;

  logic [1:0] rng;
  wire        en_lo, en_mid, en_hi, off;
  wire        enb_lo, enb_mid, enb_hi, offb;

  range_decoder dut (
    .RNG    (rng),
    .EN_LO  (en_lo),
    .EN_MID (en_mid),
    .EN_HI  (en_hi),
    .OFF    (off),
    .ENB_LO (enb_lo),
    .ENB_MID(enb_mid),
    .ENB_HI (enb_hi),
    .OFFB   (offb)
  );

  wire [7:0] outputs = {offb, enb_hi, enb_mid, enb_lo, off, en_hi, en_mid, en_lo};

  int checks          = 0;
  int failures        = 0;
  int reset_checks    = 0;
  int unknown_outputs = 0;

  // ----------------------------------------------------------------------------
  // Reference model
  // ----------------------------------------------------------------------------
  // Enables are {OFF, EN_HI, EN_MID, EN_LO}, complements above them
  function automatic logic [7:0] model(input logic [1:0] code);
    logic [3:0] enables;
    case (code)
      2'b00:   enables = 4'b0001;  // 0.25 uA
      2'b01:   enables = 4'b0010;  // 2.5 uA
      2'b10:   enables = 4'b0100;  // 25 uA
      2'b11:   enables = 4'b1000;  // off
      default: enables = 4'bxxxx;
    endcase
    return {~enables, enables};
  endfunction

  function automatic int count_unknown(input logic [7:0] value);
    int count = 0;
    for (int i = 0; i < 8; i++)
      if (value[i] === 1'bx || value[i] === 1'bz)
        count++;
    return count;
  endfunction

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------
  task automatic compare(input string step);
    checks++;
    if (outputs !== model(rng)) begin
      failures++;
      $display("FAIL %s RNG=%b outputs=%b model=%b", step, rng, outputs, model(rng));
    end
  endtask

  task automatic power_up(input logic [1:0] start, input logic [1:0] code);
    int unknown;
    rng = start;
    #10;
    rng = code;
    #1;
    reset_checks++;
    unknown = count_unknown(outputs);
    if (unknown > 0) begin
      unknown_outputs += unknown;
      $display("FAIL power-up from RNG=%b to %b outputs=%b", start, code, outputs);
    end
  endtask

  initial begin
    // Power-up from undriven and unknown inputs into each code
    for (int code = 0; code < 4; code++) begin
      power_up(2'bzz, code[1:0]);
      power_up(2'bxx, code[1:0]);
      power_up(2'bx0, code[1:0]);
      power_up(2'b1z, code[1:0]);
    end

    // Every code after every code
    for (int from = 0; from < 4; from++) begin
      for (int to = 0; to < 4; to++) begin
        rng = from[1:0];
        #5;
        compare("hold");
        rng = to[1:0];
        #5;
        compare("step");
      end
    end

    $display("checks = %0d", checks);
    $display("reset_checks = %0d", reset_checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("range_decoder_tb done");
    $finish;
  end

endmodule
