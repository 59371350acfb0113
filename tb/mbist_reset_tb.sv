`timescale 1ns / 1ps

module mbist_reset_tb;
    localparam real PERIOD = 20.0;
    localparam int CYCLE_LIMIT = 700;
    localparam int OUTPUTS = 23;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic start = 1'bx;
    logic done, fail;
    logic [3:0] fail_address;
    logic [2:0] fail_bit;
    logic ce, we, a0, a1, a2, a3;
    logic din0, din1, din2, din3, din4, din5, din6, din7;
    logic [7:0] memory_out;
    logic [7:0] forced_out;
    logic unknown_dout = 1'b1;

    // the clock starts once reset is asserted, so no edge can clear a register that reset leaves out
    logic clock_on = 1'b0;
    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    mekta memory (.clk, .ce, .we, .a0, .a1, .a2, .a3, .din0, .din1, .din2, .din3, .din4, .din5, .din6,
                  .din7, .dout0(memory_out[0]), .dout1(memory_out[1]), .dout2(memory_out[2]),
                  .dout3(memory_out[3]), .dout4(memory_out[4]), .dout5(memory_out[5]),
                  .dout6(memory_out[6]), .dout7(memory_out[7]));

    // dout is unknown until the macro has been read; the bench can hold it unknown longer
    assign forced_out = unknown_dout ? 8'bx : memory_out;

    mbist controller (.clk, .rst_n, .start, .done, .fail, .fail_address, .fail_bit, .ce, .we, .a0, .a1,
                      .a2, .a3, .din0, .din1, .din2, .din3, .din4, .din5, .din6, .din7,
                      .dout0(forced_out[0]), .dout1(forced_out[1]), .dout2(forced_out[2]),
                      .dout3(forced_out[3]), .dout4(forced_out[4]), .dout5(forced_out[5]),
                      .dout6(forced_out[6]), .dout7(forced_out[7]));

    wire [OUTPUTS-1:0] outputs = {done, fail, fail_address, fail_bit, ce, we, a3, a2, a1, a0,
                                  din7, din6, din5, din4, din3, din2, din1, din0};

    // every output bit found unknown at any time while checked
    logic checking = 1'b0;
    logic [OUTPUTS-1:0] seen_unknown = '0;
    always @(outputs, checking)
        if (checking)
            for (int index = 0; index < OUTPUTS; index++)
                if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                    seen_unknown[index] = 1'b1;

    function automatic string name(int index);
        if (index < 8)
            return $sformatf("din%0d", index);
        if (index < 12)
            return $sformatf("a%0d", index - 8);
        if (index < 14)
            return index == 12 ? "we" : "ce";
        if (index < 17)
            return $sformatf("fail_bit[%0d]", index - 14);
        if (index < 21)
            return $sformatf("fail_address[%0d]", index - 17);
        return index == 21 ? "fail" : "done";
    endfunction

    int cycles;

    // the host drives start before it releases reset
    task automatic release_reset;
        repeat (3) @(posedge clk);
        #2 start = 1'b0;
        #3 rst_n = 1'b1;
        repeat (6) @(posedge clk);
    endtask

    initial begin
        // unknown host and macro, then reset with no clock edge seen
        #3 rst_n = 1'b0;
        #1 checking = 1'b1;
        clock_on = 1'b1;

        // reset held over a few edges with start and dout unknown, then idle with dout still unknown
        release_reset();

        // full run with the model's dout, which is unknown until its first read
        unknown_dout = 1'b0;
        #5 start = 1'b1;
        @(posedge clk);
        #5 start = 1'b0;
        cycles = 0;
        while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        if (done !== 1'b1 || fail !== 1'b0)
            $fatal(1, "the run after reset did not pass: done %b, fail %b", done, fail);

        // reset in the middle of a run, from the falling edge, with start unknown again
        #5 start = 1'b1;
        @(posedge clk);
        #5 start = 1'b0;
        repeat (100) @(posedge clk);
        @(negedge clk);
        start = 1'bx;
        rst_n = 1'b0;
        release_reset();

        checking = 1'b0;
        for (int index = 0; index < OUTPUTS; index++)
            if (seen_unknown[index])
                $display("unknown after reset: %s", name(index));
        $display("unknown_outputs = %0d", $countones(seen_unknown));
        $finish;
    end
endmodule
