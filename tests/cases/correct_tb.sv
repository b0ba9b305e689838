// Random digits fed at the converter's decision times, checked at the output edge
`timescale 1ns / 1ps

module correct_tb;
  parameter int STAGES = 3;
  localparam int SAMPLES = 60;
  localparam int LATENCY = STAGES / 2 + 2;

  logic ph1 = 0;
  logic rst_n = 0;
  logic [STAGES-1:0] dh = '0;
  logic [STAGES-1:0] dl = '0;
  logic [6:0] flash = '0;
  logic [STAGES+2:0] d;

  vinca_correct #(.STAGES(STAGES)) dut (.*);

  int digits [SAMPLES][STAGES+1];
  int expected [SAMPLES];
  int errors = 0;
  int unknowns = 0;

  always begin
    #2 ph1 = 1;
    #48 ph1 = 0;
    #50;
  end

  initial begin
    for (int n = 0; n < SAMPLES; n++) begin
      expected[n] = 0;
      for (int k = 0; k < STAGES; k++) begin
        digits[n][k] = $urandom_range(0, 2);
        expected[n] += digits[n][k] << (STAGES + 1 - k);
      end
      digits[n][STAGES] = $urandom_range(0, 7);
      expected[n] += digits[n][STAGES];
    end
  end

  // reset with every input unknown, then release
  initial begin
    dh = 'x;
    dl = 'x;
    flash = 'x;
    #10;
    if ($isunknown(d)) unknowns++;
    #140 rst_n = 1;
  end

  // Position k of sample n decides at 50 + 100 n + 50 (k - 1) ns. Its output is unknown from half a
  // nanosecond before that until it settles a nanosecond after, so a capture on the deciding edge fails.
  initial begin
    #49.5;
    for (int slot = 0; slot < 2 * SAMPLES + 2 * STAGES; slot++) begin
      for (int k = 1; k <= STAGES + 1; k++) begin
        if (slot - (k - 1) >= 0 && (slot - (k - 1)) % 2 == 0) begin
          if (k <= STAGES) begin
            dh[k-1] = 1'bx;
            dl[k-1] = 1'bx;
          end else begin
            flash = 'x;
          end
        end
      end
      #1.5;
      for (int k = 1; k <= STAGES + 1; k++) begin
        int n;
        n = slot - (k - 1);
        if (n >= 0 && n % 2 == 0 && n / 2 < SAMPLES) begin
          if (k <= STAGES) begin
            dh[k-1] = digits[n/2][k-1] == 2;
            dl[k-1] = digits[n/2][k-1] >= 1;
          end else begin
            flash = 7'h7f >> (7 - digits[n/2][STAGES]);
          end
        end
      end
      #48.5;
    end
  end

  // sample 0 is lost to the reset; D of sample n is registered at 2 + 100 (n + LATENCY) ns
  initial begin
    #(100 * (LATENCY + 1) + 50);
    for (int n = 1; n < SAMPLES - 1; n++) begin
      if (d !== (STAGES + 3)'(expected[n])) begin
        errors++;
        if (errors <= 3) $display("sample %0d: D = %0d, expected %0d", n, d, expected[n]);
      end
      #100;
    end
    $display("stages %0d errors %0d unknowns %0d", STAGES, errors, unknowns);
    $finish;
  end
endmodule
