`timescale 1ns / 1ps

// Aligns the 1.5-bit stage digits and the flash count of one sample and adds them into the output word.
// Position k of the chain (stage k, with the flash as position STAGES + 1) decides 50 (k - 1) ns after the
// sample ends at PH1's falling edge, and we capture it half a cycle later: odd positions on PH1's rising edge,
// even ones on its falling edge. Position k can then be read at the rising edge ceil(k/2) + 1 cycles after the
// sample, and a rising-edge delay line brings every position to edge floor(STAGES/2) + 2, where D is registered
// (three cycles for three stages). The weighted sum spans exactly 0 to 2^(STAGES+3) - 1, so it fills the word
// without a clamp.
module vinca_correct #(
  parameter int STAGES = 3
) (
  input  logic              ph1,
  input  logic              rst_n,
  input  logic [STAGES-1:0] dh,
  input  logic [STAGES-1:0] dl,
  input  logic [6:0]        flash,
  output logic [STAGES+2:0] d
);

  localparam int LATENCY = STAGES / 2 + 2;

  logic [2:0] aligned [STAGES+1];

  function automatic logic [2:0] count_ones(input logic [6:0] bits);
    count_ones = '0;
    for (int i = 0; i < 7; i++)
      count_ones += bits[i];
  endfunction

  for (genvar k = 1; k <= STAGES + 1; k++) begin : position
    localparam int DEPTH = LATENCY - (k + 1) / 2 - 1;

    logic [2:0] digit;
    logic [2:0] captured;

    if (k <= STAGES) begin : stage
      assign digit = {2'b00, dh[k-1]} + {2'b00, dl[k-1]};
    end else begin : flash_count
      assign digit = count_ones(flash);
    end

    // capture half a cycle after the decision
    if (k % 2 == 1) begin : on_rise
      always_ff @(posedge ph1 or negedge rst_n)
        if (!rst_n) captured <= '0;
        else        captured <= digit;
    end else begin : on_fall
      always_ff @(negedge ph1 or negedge rst_n)
        if (!rst_n) captured <= '0;
        else        captured <= digit;
    end

    // align to the output edge
    if (DEPTH == 0) begin : direct
      assign aligned[k-1] = captured;
    end else begin : delay
      logic [2:0] line [DEPTH];

      always_ff @(posedge ph1 or negedge rst_n)
        if (!rst_n) begin
          for (int i = 0; i < DEPTH; i++)
            line[i] <= '0;
        end else begin
          line[0] <= captured;
          for (int i = 1; i < DEPTH; i++)
            line[i] <= line[i-1];
        end

      assign aligned[k-1] = line[DEPTH-1];
    end
  end

  // weighted sum
  logic [STAGES+2:0] sum;

  always_comb begin
    sum = (STAGES + 3)'(aligned[STAGES]);
    for (int k = 1; k <= STAGES; k++)
      sum += (STAGES + 3)'(aligned[k-1]) << (STAGES + 2 - k);
  end

  always_ff @(posedge ph1 or negedge rst_n)
    if (!rst_n) d <= '0;
    else        d <= sum;

endmodule
