// ==============================================================================
// range_decoder.sv                     Range code to switch enables
// ==============================================================================

module range_decoder (
  input  logic [1:0] RNG,
  output logic       EN_LO,
  output logic       EN_MID,
  output logic       EN_HI,
  output logic       OFF,
  output logic       ENB_LO,
  output logic       ENB_MID,
  output logic       ENB_HI,
  output logic       OFFB
);

  // Range codes
  localparam logic [1:0] CODE_LO  = 2'b00;
  localparam logic [1:0] CODE_MID = 2'b01;
  localparam logic [1:0] CODE_HI  = 2'b10;
  localparam logic [1:0] CODE_OFF = 2'b11;

  // One-hot enables
  always_comb begin
    EN_LO  = (RNG == CODE_LO);
    EN_MID = (RNG == CODE_MID);
    EN_HI  = (RNG == CODE_HI);
    OFF    = (RNG == CODE_OFF);
  end

  // Complements for the PMOS switches
  always_comb begin
    ENB_LO  = ~EN_LO;
    ENB_MID = ~EN_MID;
    ENB_HI  = ~EN_HI;
    OFFB    = ~OFF;
  end

endmodule
