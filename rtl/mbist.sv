`timescale 1ns / 1ps

module mbist (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    output logic done,
    output logic fail,
    output logic [3:0] fail_address,
    output logic [2:0] fail_bit,

    output logic ce,
    output logic we,
    output logic a0, a1, a2, a3,
    output logic din0, din1, din2, din3, din4, din5, din6, din7,
    input  logic dout0, dout1, dout2, dout3, dout4, dout5, dout6, dout7
);
    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] RUN = 2'd1;
    localparam logic [1:0] DRAIN = 2'd2;

    localparam logic [2:0] LAST_ELEMENT = 3'd5;
    localparam logic [1:0] LAST_BACKGROUND = 2'd3;

    logic [1:0] state;
    logic [1:0] background;
    logic [2:0] element;
    logic [3:0] index;
    logic second;
    logic [1:0] drain;

    // read pipeline: issued, then one cycle later in compare
    logic issued_check, compare_check;
    logic [7:0] issued_expect, compare_expect;
    logic [3:0] issued_address, compare_address;
    logic [7:0] sample;

    logic [3:0] address_out;
    logic [7:0] data_out;
    assign {a3, a2, a1, a0} = address_out;
    assign {din7, din6, din5, din4, din3, din2, din1, din0} = data_out;

    // March C- elements
    //   0 up (w0)   1 up (r0, w1)   2 up (r1, w0)
    //   3 down (r0, w1)   4 down (r1, w0)   5 up (r0)
    logic descending, two_ops, read_one, last_op;
    always_comb begin
        descending = (element == 3'd3) || (element == 3'd4);
        two_ops = (element != 3'd0) && (element != LAST_ELEMENT);
        read_one = (element == 3'd2) || (element == 3'd4);
        last_op = !two_ops || second;
    end

    logic [3:0] address;
    logic odd;
    assign address = descending ? ~index : index;
    assign odd = address[0];

    // data backgrounds: solid, checkerboard across bits and words, column pairs, nibbles
    logic [7:0] pattern;
    always_comb begin
        case (background)
            2'd0: pattern = 8'h00;
            2'd1: pattern = odd ? 8'haa : 8'h55;
            2'd2: pattern = 8'h33;
            default: pattern = 8'h0f;
        endcase
    end

    // operation of this cycle: element 0 writes, element 5 reads, the others read then write
    logic op_read, op_one;
    always_comb begin
        op_read = (element == LAST_ELEMENT) || (two_ops && !second);
        if (element == 3'd0 || element == LAST_ELEMENT)
            op_one = 1'b0;
        else
            op_one = op_read ? read_one : !read_one;
    end

    logic [7:0] operand;
    assign operand = op_one ? ~pattern : pattern;

    // compare
    logic [7:0] outputs, difference;
    logic mismatch;
    logic [2:0] lowest;
    assign outputs = {dout7, dout6, dout5, dout4, dout3, dout2, dout1, dout0};
    assign difference = sample ^ compare_expect;
    assign mismatch = compare_check && (difference != 8'h00);
    always_comb begin
        lowest = 3'd0;
        for (int bit_index = 7; bit_index >= 0; bit_index--)
            if (difference[bit_index])
                lowest = bit_index;
    end

    // dout is valid within the access time of the read's edge and holds until the next read, which
    // the macro starts on this same edge, so it is taken here and compared on the falling edge.
    always_ff @(posedge clk)
        sample <= outputs;

    // Every output to the macro is launched on the falling edge. The macro takes the address and
    // controls on its rising edge and needs din held about 1 ns after it, so a falling-edge launch
    // leaves half a period of setup and of hold on every pin without hold buffers on din.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            background <= 2'd0;
            element <= 3'd0;
            index <= 4'd0;
            second <= 1'b0;
            drain <= 2'd0;
            done <= 1'b0;
            fail <= 1'b0;
            fail_address <= 4'd0;
            fail_bit <= 3'd0;
            ce <= 1'b0;
            we <= 1'b0;
            address_out <= 4'd0;
            data_out <= 8'd0;
            issued_check <= 1'b0;
            issued_expect <= 8'd0;
            issued_address <= 4'd0;
            compare_check <= 1'b0;
            compare_expect <= 8'd0;
            compare_address <= 4'd0;
        end else begin
            compare_check <= issued_check;
            compare_expect <= issued_expect;
            compare_address <= issued_address;
            issued_check <= 1'b0;
            ce <= 1'b0;
            we <= 1'b0;

            case (state)
                IDLE: begin
                    if (start) begin
                        state <= RUN;
                        background <= 2'd0;
                        element <= 3'd0;
                        index <= 4'd0;
                        second <= 1'b0;
                        done <= 1'b0;
                        fail <= 1'b0;
                        fail_address <= 4'd0;
                        fail_bit <= 3'd0;
                    end
                end

                RUN: begin
                    ce <= 1'b1;
                    we <= !op_read;
                    address_out <= address;
                    data_out <= op_read ? 8'd0 : operand;
                    issued_check <= op_read;
                    issued_expect <= operand;
                    issued_address <= address;

                    if (two_ops)
                        second <= !second;
                    if (last_op) begin
                        index <= index + 4'd1;
                        if (index == 4'd15) begin
                            if (element == LAST_ELEMENT) begin
                                element <= 3'd0;
                                if (background == LAST_BACKGROUND) begin
                                    state <= DRAIN;
                                    drain <= 2'd0;
                                end
                                background <= background + 2'd1;
                            end else
                                element <= element + 3'd1;
                        end
                    end
                end

                DRAIN: begin
                    drain <= drain + 2'd1;
                    if (drain == 2'd1) begin
                        state <= IDLE;
                        done <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase

            // first miscompare stops the run
            if (mismatch) begin
                state <= IDLE;
                ce <= 1'b0;
                we <= 1'b0;
                issued_check <= 1'b0;
                compare_check <= 1'b0;
                done <= 1'b1;
                fail <= 1'b1;
                fail_address <= compare_address;
                fail_bit <= lowest;
            end
        end
    end
endmodule
