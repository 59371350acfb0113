`timescale 1ns / 1ps

module mekta (
    input  logic clk,
    input  logic ce,
    input  logic we,
    input  logic a0, a1, a2, a3,
    input  logic din0, din1, din2, din3, din4, din5, din6, din7,
    output logic dout0, dout1, dout2, dout3, dout4, dout5, dout6, dout7
);
    localparam int WORDS = 16;
    localparam int BITS = 8;

    // word w, bit b is store[w][b]
    logic [WORDS-1:0][BITS-1:0] store;
    logic [BITS-1:0] dout;

    // read chain terms (ns), typical values until the parameter file is read
    real t_pre = 0.3;
    real t_wl = 0.4;
    real t_develop = 0.6;
    real t_sae = 0.3;
    real t_sense = 0.3;
    real t_out = 0.3;
    real t_capture = 0.5;
    real access;
    logic [3:0] word;

    // ports
    wire [3:0] address = {a3, a2, a1, a0};
    wire [BITS-1:0] din = {din7, din6, din5, din4, din3, din2, din1, din0};
    assign {dout7, dout6, dout5, dout4, dout3, dout2, dout1, dout0} = dout;

    initial access = t_pre + t_wl + t_develop + t_sae + t_sense + t_out;

    // read: the word at the edge reaches dout after the access time, and stays until the next read
    always @(posedge clk)
        if (ce === 1'b1 && we === 1'b0)
            dout <= #(access) store[address];
        else if (ce !== 1'b0 && we !== 1'b1)
            dout <= #(access) 'x;

    // write: the data latches shut t_capture after the edge
    always @(posedge clk) begin
        word = address;
        if (ce === 1'b1 && we === 1'b1) begin
            #(t_capture) store[word] = din;
        end else if (ce !== 1'b0 && we !== 1'b0) begin
            #(t_capture) store = 'x;
        end
    end
endmodule
