// ---------------------------------------------------------------------------------------------------------
// benches/argic_dec_cosim.sv: decimator wrapped for ngspice's d_cosim
// ---------------------------------------------------------------------------------------------------------
// ngspice-45's Icarus shim passes at most 32 bits a port (seen here: a 33-bit output crashed the run and a
// 40- or 50-bit one stayed at 0), so only the low 14 bits of acc come out; a bench reads win_count.
`timescale 1ns / 1ps

module argic_dec_cosim (
    input  wire [5:0]  din,      // {clk, rst_n, bs, win_sel[2:0]}
    output wire [31:0] dout      // {win_valid, win_count[16:0], acc[13:0]}
);
    logic [31:0] acc;
    logic [16:0] win_count;
    logic        win_valid;

    argic_dec dec (
        .clk(din[5]), .rst_n(din[4]), .bs(din[3]), .win_sel(din[2:0]),
        .acc(acc), .win_count(win_count), .win_valid(win_valid)
    );

    assign dout = {win_valid, win_count, acc[13:0]};
endmodule
