// ---------------------------------------------------------------------------------------------------------
// argic_model.sv: real-number model of the ARGIC loop
// ---------------------------------------------------------------------------------------------------------
// Timing. The state and BS change on falling clk edges only, the instant at which the macro's comparator
// decides (P1 falls), so bs is stable at every rising edge, where argic_dec samples it. rst_n low clears s
// and bs at once, with no clock. The first falling edge with rst_n high releases the loop, as the clock
// generator releases the analog reset in a gap; the first decision follows one clock later, at the next
// falling edge, as on the macro.
`timescale 1ns / 1ps

module argic_model #(
    parameter real OFFSET   = 0.0,   // input-referred offset, A
    parameter real GAIN_ERR = 0.0,   // tracking cell gain error
    parameter real HD2      = 0.0,   // signed differential HD2 at i/Idc = 0.25
    parameter real RHO      = 1.0,   // retention a clock
    parameter real DAC_ERR  = 0.0    // feedback DAC weight error
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fben,
    input  logic [5:0] trim,
    input  real        i_in,
    output logic       bs
);
    // ---- loop constants ----
    localparam real FS       = 0.25e-6;     // full scale, A
    localparam real I_FB     = FS;          // feedback DAC
    localparam real IDC      = 1.0e-6;      // memory cell bias J
    localparam real HD2_AMP  = 0.25 * IDC;  // amplitude at which HD2 is given
    localparam real TRIM_LSB = 2.0e-9;      // trim DAC step
    localparam real HALF_LSB = 1.0e-9;      // sink while FBEN is low

    // Second-order coefficient: the pair fed +-i holds a half-difference of i + K2 i^2, so a sine of
    // amplitude HD2_AMP has the second harmonic HD2 (signed) against its fundamental.
    localparam real K2 = 2.0 * HD2 / HD2_AMP;

    real  s;          // a+ - a-, the A cells' held difference
    logic run;        // released from reset
    real  i_trim;
    real  hd2_term;
    real  dac_term;
    real  s_next;
    int   y;

    // The tracking cell sums input, trim and DAC at its node and holds the sum: GAIN_ERR scales all three,
    // so it cancels between input and DAC. HD2 is the differential pair's (the halves' terms cancel).
    always @* begin
        i_trim   = (real'(trim) - 32.0) * TRIM_LSB - (fben ? 0.0 : HALF_LSB);
        hd2_term = K2 * i_in * i_in;
        y        = bs ? 1 : -1;
        dac_term = fben ? I_FB * (1.0 + DAC_ERR) * real'(y) : 0.0;
        s_next   = RHO * s + 2.0 * (1.0 + GAIN_ERR) * (i_in + hd2_term + i_trim - dac_term) + 2.0 * OFFSET;
    end

    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s   <= 0.0;
            bs  <= 1'b0;
            run <= 1'b0;
        end else if (!run) begin
            run <= 1'b1;
        end else begin
            s  <= s_next;
            bs <= s_next > 0.0;
        end
    end
endmodule
