// ==============================================================================
// essmir_logic.sv                  Range decoder and trim register
// ==============================================================================

module essmir_logic (
  input  logic [1:0]  RNG,
  output logic        EN_LO,
  output logic        EN_MID,
  output logic        EN_HI,
  output logic        OFF,
  output logic        ENB_LO,
  output logic        ENB_MID,
  output logic        ENB_HI,
  output logic        OFFB,
  input  logic        SCK,
  input  logic        SDI,
  input  logic        CSB,
  input  logic        RSTN,
  output logic        SDO,
  output logic [19:0] TSNK,
  output logic [19:0] TSRCB
);

  range_decoder decoder (
    .RNG    (RNG),
    .EN_LO  (EN_LO),
    .EN_MID (EN_MID),
    .EN_HI  (EN_HI),
    .OFF    (OFF),
    .ENB_LO (ENB_LO),
    .ENB_MID(ENB_MID),
    .ENB_HI (ENB_HI),
    .OFFB   (OFFB)
  );

  trim_register trim (
    .SCK  (SCK),
    .SDI  (SDI),
    .CSB  (CSB),
    .RSTN (RSTN),
    .SDO  (SDO),
    .TSNK (TSNK),
    .TSRCB(TSRCB)
  );

endmodule
