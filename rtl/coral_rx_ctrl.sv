// Serial-loaded trim register for the equalizer's Re and Ce banks.
`timescale 1ns / 1ps

module coral_rx_ctrl #(
  parameter logic [3:0] RESET_CODE = 4'b1110  // re1 re0 ce1 ce0, typical process
) (
  input  logic       sclk,
  input  logic       rst_n,
  input  logic       sdi,
  input  logic       load,
  output logic       sdo,
  output logic [1:0] re,
  output logic [1:0] ce
);

  logic [3:0] shift;
  logic [3:0] code;

  // SHIFT STAGE
  // Shifting stops while load is high, so the strobe edge loads the word without moving it.
  // The enables are written as selects so that an unknown load shows as unknown outputs in
  // simulation, as the gates would, rather than being taken as low.
  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n)
      shift <= RESET_CODE;
    else
      shift <= load ? shift : {shift[2:0], sdi};
  end

  // OUTPUT STAGE
  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n)
      code <= RESET_CODE;
    else
      code <= load ? shift : code;
  end

  assign sdo = shift[3];
  assign re  = code[3:2];
  assign ce  = code[1:0];

endmodule
