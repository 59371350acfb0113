`timescale 1ns / 1ps

module mbist_tb;
    localparam real PERIOD = 20.0;
    localparam int CYCLE_LIMIT = 700;
    localparam int MARCH_READS = 4 * 5 * 16;
    localparam int MARCH_WRITES = 4 * 5 * 16;

    // fault kinds
    localparam int NONE = 0;
    localparam int STUCK_0 = 1;
    localparam int STUCK_1 = 2;
    localparam int NO_RISE = 3;
    localparam int NO_FALL = 4;
    localparam int INVERT_RISE = 5;
    localparam int INVERT_FALL = 6;
    localparam int RISE_SETS_0 = 7;
    localparam int RISE_SETS_1 = 8;
    localparam int FALL_SETS_0 = 9;
    localparam int FALL_SETS_1 = 10;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic done, fail;
    logic [3:0] fail_address;
    logic [2:0] fail_bit;
    logic ce, we, a0, a1, a2, a3;
    logic din0, din1, din2, din3, din4, din5, din6, din7;
    logic dout0, dout1, dout2, dout3, dout4, dout5, dout6, dout7;

    always #(PERIOD / 2) clk = ~clk;

    mbist controller (.*);
    mekta memory (.*);

    wire [3:0] address = {a3, a2, a1, a0};
    wire [7:0] data = {din7, din6, din5, din4, din3, din2, din1, din0};

    // injected fault: the victim bit is forced to victim_value, which the rules below keep
    int kind = NONE;
    int victim_word, victim_bit, aggressor_word, aggressor_bit;
    logic armed = 1'b0;
    logic victim_value;

    for (genvar w = 0; w < 16; w++) begin : words
        for (genvar b = 0; b < 8; b++) begin : bits
            always @(armed, victim_word, victim_bit, victim_value)
                if (!(armed && victim_word == w && victim_bit == b))
                    release memory.store[w][b];
                else if (victim_value === 1'b0)
                    force memory.store[w][b] = 1'b0;
                else if (victim_value === 1'b1)
                    force memory.store[w][b] = 1'b1;
                else
                    force memory.store[w][b] = 1'bx;
        end
    end

    // the model stores a write well inside 2 ns of the edge; the fault acts after that
    logic aggressor_before, aggressor_after;
    logic [3:0] written;
    logic [7:0] value;
    logic [127:0] snapshot;
    always @(posedge clk)
        if (armed && ce === 1'b1 && we === 1'b1) begin
            written = address;
            value = data;
            snapshot = memory.store;
            aggressor_before = snapshot[aggressor_word * 8 + aggressor_bit];
            #2;
            snapshot = memory.store;
            aggressor_after = snapshot[aggressor_word * 8 + aggressor_bit];

            if (written == victim_word)
                case (kind)
                    STUCK_0, STUCK_1: ;
                    NO_RISE: if (!(victim_value === 1'b0 && value[victim_bit] === 1'b1))
                                 victim_value = value[victim_bit];
                    NO_FALL: if (!(victim_value === 1'b1 && value[victim_bit] === 1'b0))
                                 victim_value = value[victim_bit];
                    default: victim_value = value[victim_bit];
                endcase

            if (written == aggressor_word) begin
                if (aggressor_before === 1'b0 && aggressor_after === 1'b1)
                    case (kind)
                        INVERT_RISE: victim_value = ~victim_value;
                        RISE_SETS_0: victim_value = 1'b0;
                        RISE_SETS_1: victim_value = 1'b1;
                        default: ;
                    endcase
                if (aggressor_before === 1'b1 && aggressor_after === 1'b0)
                    case (kind)
                        INVERT_FALL: victim_value = ~victim_value;
                        FALL_SETS_0: victim_value = 1'b0;
                        FALL_SETS_1: victim_value = 1'b1;
                        default: ;
                    endcase
            end
        end

    // port activity of one run
    int reads, writes;
    always @(posedge clk)
        if (ce === 1'b1) begin
            if (we === 1'b1)
                writes++;
            else
                reads++;
        end

    int failures = 0;
    int cases = 0;

    function automatic string describe(int fault);
        case (fault)
            NONE: return "good model";
            STUCK_0: return "stuck at 0";
            STUCK_1: return "stuck at 1";
            NO_RISE: return "transition fault, no rise";
            NO_FALL: return "transition fault, no fall";
            INVERT_RISE: return "inversion coupling, aggressor rising";
            INVERT_FALL: return "inversion coupling, aggressor falling";
            RISE_SETS_0: return "idempotent coupling, rise sets 0";
            RISE_SETS_1: return "idempotent coupling, rise sets 1";
            FALL_SETS_0: return "idempotent coupling, fall sets 0";
            FALL_SETS_1: return "idempotent coupling, fall sets 1";
            default: return "unknown kind";
        endcase
    endfunction

    task automatic run(input int fault, input int vword, input int vbit, input int aword = 0,
                       input int abit = 0);
        int cycles;
        string name;

        kind = fault;
        victim_word = vword;
        victim_bit = vbit;
        aggressor_word = aword;
        aggressor_bit = abit;
        case (fault)
            STUCK_0: victim_value = 1'b0;
            STUCK_1: victim_value = 1'b1;
            default: victim_value = 1'bx;
        endcase
        armed = (fault != NONE);
        cases++;

        name = describe(fault);
        if (fault >= INVERT_RISE)
            name = $sformatf("%s, victim word %0d bit %0d, aggressor word %0d bit %0d", name,
                             vword, vbit, aword, abit);
        else if (fault != NONE)
            name = $sformatf("%s, word %0d bit %0d", name, vword, vbit);

        // reset, then one start pulse
        @(posedge clk);
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        reads = 0;
        writes = 0;
        start = 1'b1;
        @(posedge clk);
        start = 1'b0;

        cycles = 0;
        while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
            @(posedge clk);
            cycles++;
        end

        if (done !== 1'b1) begin
            $display("MISS  %s: no done within %0d cycles", name, CYCLE_LIMIT);
            failures++;
        end else if (fault == NONE) begin
            if (fail !== 1'b0) begin
                $display("MISS  %s: fail at word %0d bit %0d", name, fail_address, fail_bit);
                failures++;
            end else if (reads != MARCH_READS || writes != MARCH_WRITES) begin
                $display("MISS  %s: %0d reads and %0d writes, not %0d and %0d", name, reads, writes,
                         MARCH_READS, MARCH_WRITES);
                failures++;
            end else
                $display("ok    %s: pass in %0d cycles", name, cycles);
        end else if (fail !== 1'b1) begin
            $display("MISS  %s: not detected", name);
            failures++;
        end else if (fail_address !== vword[3:0] || fail_bit !== vbit[2:0]) begin
            $display("MISS  %s: reported at word %0d bit %0d", name, fail_address, fail_bit);
            failures++;
        end else
            $display("ok    %s: detected", name);

        armed = 1'b0;
        kind = NONE;
    endtask

    initial begin
        run(NONE, 0, 0);

        // single cells
        run(STUCK_0, 0, 0);
        run(STUCK_1, 15, 7);
        run(STUCK_0, 6, 3);
        run(STUCK_1, 9, 4);
        run(NO_RISE, 5, 1);
        run(NO_FALL, 10, 6);
        run(NO_RISE, 15, 0);
        run(NO_FALL, 0, 7);

        // neighbouring words, same bit, aggressor below and above the victim
        for (int kind_index = INVERT_RISE; kind_index <= FALL_SETS_1; kind_index++) begin
            run(kind_index, 7, 2, 6, 2);
            run(kind_index, 7, 2, 8, 2);
        end

        // neighbouring bits of one word, aggressor below and above the victim
        for (int kind_index = INVERT_RISE; kind_index <= FALL_SETS_1; kind_index++) begin
            run(kind_index, 12, 4, 12, 3);
            run(kind_index, 12, 4, 12, 5);
        end

        // diagonal neighbours, aggressor below and above the victim
        for (int kind_index = INVERT_RISE; kind_index <= FALL_SETS_1; kind_index++) begin
            run(kind_index, 7, 2, 6, 3);
            run(kind_index, 7, 2, 8, 1);
        end

        // edges of the array and of the word
        run(RISE_SETS_1, 0, 0, 1, 0);
        run(FALL_SETS_0, 15, 7, 14, 7);
        run(INVERT_RISE, 3, 0, 3, 1);
        run(RISE_SETS_0, 3, 7, 3, 6);

        // the good model again, after a faulty run
        run(NONE, 0, 0);

        $display("%0d cases, %0d wrong verdicts", cases, failures);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
