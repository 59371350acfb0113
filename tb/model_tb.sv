`timescale 1ns / 1ps

module model_tb;
    logic clk = 1'b0;
    logic ce = 1'b0;
    logic we = 1'b0;
    logic [3:0] address = '0;
    logic [7:0] din = '0;
    wire [7:0] dout;
    integer errors = 0;

    mekta dut (
        .clk, .ce, .we, .a0(address[0]), .a1(address[1]), .a2(address[2]), .a3(address[3]),
        .din0(din[0]), .din1(din[1]), .din2(din[2]), .din3(din[3]),
        .din4(din[4]), .din5(din[5]), .din6(din[6]), .din7(din[7]),
        .dout0(dout[0]), .dout1(dout[1]), .dout2(dout[2]), .dout3(dout[3]),
        .dout4(dout[4]), .dout5(dout[5]), .dout6(dout[6]), .dout7(dout[7])
    );

    // 50 MHz, first rising edge at 10 ns
    always #10 clk = ~clk;

    // inputs change 1 ns after the edge, as on the transistor benches
    task automatic access_cycle(input logic enable, input logic write, input logic [3:0] word, input logic [7:0] data);
        @(posedge clk);
        #1;
        ce = enable;
        we = write;
        address = word;
        din = data;
    endtask

    // a read of a word that differs from dout in every bit; access is the edge to the first change
    task automatic measured_read(input logic [3:0] word, input logic [7:0] wanted);
        realtime start;
        access_cycle(1'b1, 1'b0, word, 8'h00);
        @(posedge clk);
        start = $realtime;
        fork
            @(dout);
            #19;
        join_any
        disable fork;
        #0.5;
        if (dout !== wanted) errors = errors + 1;
        $display("access_ns = %.4f", $realtime - 0.5 - start);
        $display("dv_mv = %.3f", dut.swing * 1e3);
        $display("energy_pj = %.4f", dut.energy * 1e12);
    endtask

    initial begin
        access_cycle(1'b1, 1'b1, 4'd0, 8'h55);
        access_cycle(1'b1, 1'b1, 4'd15, 8'haa);
        access_cycle(1'b1, 1'b0, 4'd15, 8'h00);
        measured_read(4'd0, 8'h55);
        measured_read(4'd15, 8'haa);
        @(posedge clk);
        #1;
        ce = 1'b0;
        $display("read_errors = %0d", errors);
        $finish(0);
    end
endmodule
