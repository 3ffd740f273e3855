// ==============================================================================
// trim_register.sv                     Serial trim register for eight outputs
// ==============================================================================

module trim_register (
  input  logic        SCK,
  input  logic        SDI,
  input  logic        CSB,
  input  logic        RSTN,
  output logic        SDO,
  output logic [19:0] TSNK,
  output logic [19:0] TSRCB
);

  localparam int               OUTPUTS   = 8;
  localparam int               SINKS     = 4;
  localparam int               WIDTH     = 5;
  localparam int               BITS      = OUTPUTS * WIDTH;
  localparam logic [WIDTH-1:0] MID_SCALE = 5'd16;
  localparam logic [BITS-1:0]  MID_FRAME = {OUTPUTS{MID_SCALE}};

  logic [BITS-1:0] shift;
  logic [BITS-1:0] codes;
  logic            sdo_stage;

  // ----------------------------------------------------------------------------
  // Shift register
  // ----------------------------------------------------------------------------
  // The first bit of a frame ends in the top stage, so output 0 is the top
  // field and each field has its most significant bit first.
  always_ff @(posedge SCK or negedge RSTN)
    if (!RSTN)
      shift <= MID_FRAME;
    else if (!CSB)
      shift <= {shift[BITS-2:0], SDI};

  // ----------------------------------------------------------------------------
  // Trim latches
  // ----------------------------------------------------------------------------
  // The latches are open while CSB is high and the shift register holds, so
  // the switches take a new frame when CSB rises and the shift register holds
  // the live codes when CSB falls. SCK must not rise near either edge of CSB,
  // and the SDC times both edges 10 ns away from a rising edge of SCK.
  always_latch
    if (!RSTN)
      codes <= MID_FRAME;
    else if (CSB)
      codes <= shift;

  // ----------------------------------------------------------------------------
  // Readback
  // ----------------------------------------------------------------------------
  // SDO changes on the falling edge, half a period away from the rising edge
  // on which the next macro in a chain samples it. Every rising edge is
  // followed by a falling one, so the stage already holds the top bit of the
  // live codes when a frame starts.
  always_ff @(negedge SCK or negedge RSTN)
    if (!RSTN)
      sdo_stage <= MID_SCALE[WIDTH-1];
    else
      sdo_stage <= shift[BITS-1];

  assign SDO = sdo_stage;

  // ----------------------------------------------------------------------------
  // Switch drives
  // ----------------------------------------------------------------------------
  // Source switches are PMOS, so their drives are active low.
  for (genvar channel = 0; channel < SINKS; channel++) begin : drives
    assign TSNK[WIDTH*channel +: WIDTH]  =  codes[BITS - 1 - WIDTH*channel -: WIDTH];
    assign TSRCB[WIDTH*channel +: WIDTH] = ~codes[BITS - 1 - WIDTH*(channel + SINKS) -: WIDTH];
  end

endmodule
