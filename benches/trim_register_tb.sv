// ==============================================================================
// trim_register_tb.sv                  Trim register self-checking testbench
// ==============================================================================

`timescale 1ns / 1ps

module trim_register_tb;

  localparam int OUTPUTS   = 8;
  localparam int WIDTH     = 5;
  localparam int BITS      = OUTPUTS * WIDTH;
  localparam int MID_SCALE = 16;
  localparam int HALF      = 50;   // 10 MHz SCK
  localparam int SKEW      = 5;

  typedef logic [BITS-1:0]   frame_t;
  typedef logic [2*BITS-1:0] chain_frame_t;

  // ----------------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------------
  logic sck, rstn;
  logic csb, sdi;
  logic chain_csb, chain_sdi;
  logic second_early = 1'b0;

  // The chain's second SCK is SKEW late, or SKEW early with the first delayed
  logic sck_delayed;
  always @(sck) sck_delayed <= #(SKEW) sck;
  wire first_sck  = second_early ? sck_delayed : sck;
  wire second_sck = second_early ? sck : sck_delayed;

  // ----------------------------------------------------------------------------
  // Macros
  // ----------------------------------------------------------------------------
  wire        sdo, link, chain_sdo;
  wire [19:0] tsnk, first_tsnk, second_tsnk;
  wire [19:0] tsrcb, first_tsrcb, second_tsrcb;

  trim_register dut (
    .SCK  (sck),
    .SDI  (sdi),
    .CSB  (csb),
    .RSTN (rstn),
    .SDO  (sdo),
    .TSNK (tsnk),
    .TSRCB(tsrcb)
  );

  trim_register first (
    .SCK  (first_sck),
    .SDI  (chain_sdi),
    .CSB  (chain_csb),
    .RSTN (rstn),
    .SDO  (link),
    .TSNK (first_tsnk),
    .TSRCB(first_tsrcb)
  );

  trim_register second (
    .SCK  (second_sck),
    .SDI  (link),
    .CSB  (chain_csb),
    .RSTN (rstn),
    .SDO  (chain_sdo),
    .TSNK (second_tsnk),
    .TSRCB(second_tsrcb)
  );

  wire [39:0] drives        = {tsrcb, tsnk};
  wire [39:0] first_drives  = {first_tsrcb, first_tsnk};
  wire [39:0] second_drives = {second_tsrcb, second_tsnk};

  int checks          = 0;
  int failures        = 0;
  int reset_checks    = 0;
  int unknown_outputs = 0;
  int seed            = 20417;

  // ----------------------------------------------------------------------------
  // Reference model
  // ----------------------------------------------------------------------------
  // Bit k of a frame is sent k-th, so it belongs to output k / 5 and is bit
  // 4 - k % 5 of that output's code. Drives are {TSRCB, TSNK}.
  function automatic logic [39:0] model(input frame_t frame);
    logic [19:0] sink   = '0;
    logic [19:0] source = '1;
    for (int k = 0; k < BITS; k++) begin
      int channel = k / WIDTH;
      int bit_index = WIDTH - 1 - k % WIDTH;
      logic value = frame[BITS - 1 - k];
      if (channel < 4)
        sink[WIDTH * channel + bit_index] = value;
      else
        source[WIDTH * (channel - 4) + bit_index] = ~value;
    end
    return {source, sink};
  endfunction

  function automatic frame_t uniform(input int code);
    frame_t frame = '0;
    for (int channel = 0; channel < OUTPUTS; channel++)
      frame = {frame[BITS-WIDTH-1:0], code[WIDTH-1:0]};
    return frame;
  endfunction

  function automatic frame_t random_frame();
    frame_t frame = '0;
    for (int channel = 0; channel < OUTPUTS; channel++)
      frame = {frame[BITS-WIDTH-1:0], 5'($random(seed))};
    return frame;
  endfunction

  function automatic int count_unknown(input logic [40:0] value);
    int count = 0;
    for (int i = 0; i < 41; i++)
      if (value[i] === 1'bx || value[i] === 1'bz)
        count++;
    return count;
  endfunction

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------
  task automatic compare(input string step, input logic [39:0] seen, input logic [39:0] wanted);
    checks++;
    if (seen !== wanted) begin
      failures++;
      $display("FAIL %s at %0t: drives %h, model %h", step, $time, seen, wanted);
    end
  endtask

  task automatic compare_readback(input string step, input chain_frame_t seen,
                                  input chain_frame_t wanted);
    checks++;
    if (seen !== wanted) begin
      failures++;
      $display("FAIL %s readback at %0t: %h, live codes %h", step, $time, seen, wanted);
    end
  endtask

  // Reset leaves every drive and SDO at mid-scale and known
  task automatic check_reset(input string step, input logic serial, input logic [39:0] seen);
    int unknown = count_unknown({serial, seen});
    reset_checks++;
    if (unknown > 0) begin
      unknown_outputs += unknown;
      $display("FAIL %s at %0t: %0d unknown outputs, SDO %b drives %h", step, $time,
               unknown, serial, seen);
    end
    compare({step, " drives"}, seen, model(uniform(MID_SCALE)));
    checks++;
    if (serial !== 1'b1) begin
      failures++;
      $display("FAIL %s at %0t: SDO %b, bit 4 of mid-scale is 1", step, $time, serial);
    end
  endtask

  // ----------------------------------------------------------------------------
  // Codes hold while CSB is low
  // ----------------------------------------------------------------------------
  logic [39:0] live, first_live, second_live;

  always @(negedge csb) live = drives;
  always @(negedge chain_csb) begin
    first_live  = first_drives;
    second_live = second_drives;
  end

  always @(sck) if (csb === 1'b0 && rstn === 1'b1) compare("shifting", drives, live);
  always @(first_sck)
    if (chain_csb === 1'b0 && rstn === 1'b1) compare("first shifting", first_drives, first_live);
  always @(second_sck)
    if (chain_csb === 1'b0 && rstn === 1'b1) compare("second shifting", second_drives, second_live);

  // ----------------------------------------------------------------------------
  // Frames
  // ----------------------------------------------------------------------------
  // SDI changes and SDO is read a quarter period before each rising edge, and
  // CSB moves at least half a period away from every rising edge.
  task automatic clock_bit(input logic value, output logic serial, input logic chain);
    if (chain) chain_sdi = value; else sdi = value;
    #(HALF / 2);
    serial = chain ? chain_sdo : sdo;
    sck = 1'b1;
    #(HALF);
    sck = 1'b0;
    #(HALF / 2);
  endtask

  task automatic write_frame(input frame_t frame, output frame_t readback);
    logic serial;
    csb = 1'b0;
    #(HALF);
    for (int k = BITS - 1; k >= 0; k--) begin
      clock_bit(frame[k], serial, 1'b0);
      readback[k] = serial;
    end
    #(HALF);
    csb = 1'b1;
    #(HALF);
  endtask

  task automatic write_chain(input chain_frame_t frame, output chain_frame_t readback);
    logic serial;
    chain_csb = 1'b0;
    #(HALF);
    for (int k = 2 * BITS - 1; k >= 0; k--) begin
      clock_bit(frame[k], serial, 1'b1);
      readback[k] = serial;
    end
    #(HALF);
    chain_csb = 1'b1;
    #(HALF);
  endtask

  frame_t       written = '0;
  chain_frame_t chain_written = '0;

  task automatic single(input string step, input frame_t frame);
    frame_t readback;
    write_frame(frame, readback);
    compare_readback(step, {{BITS{1'b0}}, readback}, {{BITS{1'b0}}, written});
    compare(step, drives, model(frame));
    written = frame;
  endtask

  // The first 40 bits of a chain frame end in the second macro
  task automatic chained(input string step, input chain_frame_t frame);
    chain_frame_t readback;
    write_chain(frame, readback);
    compare_readback(step, readback, chain_written);
    compare({step, " first"}, first_drives, model(frame[BITS-1:0]));
    compare({step, " second"}, second_drives, model(frame[2*BITS-1:BITS]));
    chain_written = frame;
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------
  initial begin
    frame_t       walking;
    logic         serial;

    // Power-up with every other input unknown
    rstn      = 1'b0;
    sck       = 1'bx;
    csb       = 1'bx;
    sdi       = 1'bx;
    chain_csb = 1'bx;
    chain_sdi = 1'bx;
    #(HALF);
    check_reset("power-up", sdo, drives);
    check_reset("power-up first", link, first_drives);
    check_reset("power-up second", chain_sdo, second_drives);
    sck       = 1'b0;
    csb       = 1'b1;
    chain_csb = 1'b1;
    sdi       = 1'b0;
    chain_sdi = 1'b0;
    #(HALF);
    rstn = 1'b1;
    #(HALF);
    check_reset("reset released", sdo, drives);
    check_reset("reset released first", link, first_drives);
    check_reset("reset released second", chain_sdo, second_drives);

    // Readback of mid-scale with no write
    written       = uniform(MID_SCALE);
    chain_written = {uniform(MID_SCALE), uniform(MID_SCALE)};
    single("first frame", random_frame());
    chained("first chain frame", {random_frame(), random_frame()});

    // Corner frames
    single("all zero", uniform(0));
    single("all ones", uniform(31));
    single("mid-scale", uniform(MID_SCALE));
    single("alternate 0 31", {5'd0, 5'd31, 5'd0, 5'd31, 5'd0, 5'd31, 5'd0, 5'd31});
    single("alternate 31 0", {5'd31, 5'd0, 5'd31, 5'd0, 5'd31, 5'd0, 5'd31, 5'd0});
    single("distinct", {5'd1, 5'd2, 5'd4, 5'd8, 5'd15, 5'd17, 5'd23, 5'd30});
    for (int k = 0; k < BITS; k++) begin
      walking = '0;
      walking[k] = 1'b1;
      single("walking one", walking);
    end
    for (int k = 0; k < BITS; k++)
      single("walking zero", ~(frame_t'(1) << k));

    // Random frames
    for (int n = 0; n < 40; n++)
      single("random", random_frame());

    // SCK with CSB high shifts nothing
    for (int n = 0; n < 12; n++)
      clock_bit(1'($random(seed)), serial, 1'b0);
    compare("clocked while deselected", drives, model(written));
    single("after deselected clocks", random_frame());

    // Reset in the middle of a frame
    single("before reset", uniform(5));
    csb = 1'b0;
    #(HALF);
    for (int k = 0; k < 17; k++)
      clock_bit(1'($random(seed)), serial, 1'b0);
    rstn = 1'b0;
    #(HALF / 2);
    check_reset("mid-frame reset", sdo, drives);
    rstn = 1'b1;
    #(HALF / 2);
    check_reset("mid-frame reset released", sdo, drives);
    csb = 1'b1;
    #(HALF);
    check_reset("frame ended after reset", sdo, drives);
    written       = uniform(MID_SCALE);
    chain_written = {uniform(MID_SCALE), uniform(MID_SCALE)};
    single("after mid-frame reset", random_frame());

    // Chain, second SCK late then early
    for (int early = 0; early < 2; early++) begin
      second_early = early[0];
      #(HALF);
      chained(early ? "chain early" : "chain late", {uniform(0), uniform(31)});
      chained(early ? "chain early" : "chain late", {uniform(31), uniform(0)});
      for (int n = 0; n < 8; n++)
        chained(early ? "chain early" : "chain late", {random_frame(), random_frame()});
    end

    $display("checks = %0d", checks);
    $display("reset_checks = %0d", reset_checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("trim_register_tb done");
    $finish;
  end

endmodule
