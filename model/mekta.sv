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
    localparam int COUNT = 22;

    // word w, bit b is store[w][b]
    logic [WORDS-1:0][BITS-1:0] store;
    logic [BITS-1:0] dout;

    // parameters in SI units, typical values (tt, 1.8 V, 27 C) until +parameters=FILE names a file
    // written by python3 -m mekta.model, which takes every one from the block simulations at its corner
    real vdd = 1.8;
    real replicas = 3;

    // read chain delays
    real t_pre = 0.26e-9;
    real t_wl = 0.52e-9;
    real t_sae = 0.54e-9;
    real sense_time = 0.06e-9;
    real t_out = 0.37e-9;

    // replica bitline and data bitlines
    real i_cell = 23.7e-6;
    real bl = 46.4e-15;
    real rbl = 30.2e-15;
    real v_trip = 0.73;
    real dv = 0.216;

    // lines that switch on a read
    real wl = 55.9e-15;
    real rwl = 19.7e-15;
    real pre_b = 23.2e-15;
    real iso = 22.4e-15;
    real sae = 14.9e-15;
    real wl_en = 16.5e-15;
    real clk_int = 22.0e-15;
    real sense = 15.8e-15;
    real c_dout = 14.9e-15;

    // data latches shut after a write's edge
    real t_capture = 0.45e-9;

    real t_develop;
    real access;
    real swing;
    real energy;
    logic [3:0] word;

    // ports
    wire [3:0] address = {a3, a2, a1, a0};
    wire [BITS-1:0] din = {din7, din6, din5, din4, din3, din2, din1, din0};
    assign {dout7, dout6, dout5, dout4, dout3, dout2, dout1, dout0} = dout;

    // parameter file
    string names [COUNT] = '{"vdd", "replicas", "t_pre", "t_wl", "t_sae", "sense_time", "t_out", "i_cell", "bl",
        "rbl", "v_trip", "dv", "wl", "rwl", "pre_b", "iso", "sae", "wl_en", "clk_int", "sense", "dout", "t_capture"};

    function automatic int index_of(input string name);
        for (int i = 0; i < COUNT; i++)
            if (names[i] == name) return i;
        return -1;
    endfunction

    task automatic read_parameters(input string path);
        integer file, count, index, number;
        string line, name, equals;
        real value;
        real values [COUNT];
        logic [COUNT-1:0] seen;

        seen = '0;
        number = 0;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "mekta: cannot open the parameter file %0s", path);
        while ($fgets(line, file) > 0) begin
            number = number + 1;
            name = "";
            count = $sscanf(line, "%s %s %f", name, equals, value);
            if (count <= 0 || name == "" || name[0] == "#") continue;
            index = index_of(name);
            if (count != 3 || equals != "=" || index < 0)
                $fatal(1, "mekta: %0s line %0d is not a known 'name = value': %0s", path, number, line);
            values[index] = value;
            seen[index] = 1'b1;
        end
        $fclose(file);
        for (int i = 0; i < COUNT; i++)
            if (!seen[i]) $fatal(1, "mekta: %0s sets no %0s", path, names[i]);

        vdd = values[0];
        replicas = values[1];
        t_pre = values[2];
        t_wl = values[3];
        t_sae = values[4];
        sense_time = values[5];
        t_out = values[6];
        i_cell = values[7];
        bl = values[8];
        rbl = values[9];
        v_trip = values[10];
        dv = values[11];
        wl = values[12];
        rwl = values[13];
        pre_b = values[14];
        iso = values[15];
        sae = values[16];
        wl_en = values[17];
        clk_int = values[18];
        sense = values[19];
        c_dout = values[20];
        t_capture = values[21];
    endtask

    // read chain
    // rbl falls at N I_CELL / C_RBL from rwl's rise to the detector's trip; the swing and the sense time
    // come from the budget's own equations through the parameter file
    initial begin
        string path;
        if ($value$plusargs("parameters=%s", path)) read_parameters(path);
        t_develop = rbl * (vdd - v_trip) / (replicas * i_cell);
        access = (t_pre + t_wl + t_develop + t_sae + sense_time + t_out) * 1e9;
        swing = dv;
        energy = 0.0;
    end

    // read energy of the lines that a read charges from vdd, with dout's rising bits
    function automatic real read_energy(input logic [BITS-1:0] from, input logic [BITS-1:0] to);
        logic [BITS-1:0] rising;
        real rises;
        // icarus widens ~from inside $countones, so the rising bits are taken at their width first
        rising = ~from & to;
        rises = $countones(rising);
        return vdd * (BITS * bl * dv + rbl * (vdd - v_trip))
             + vdd * vdd * (wl + rwl + pre_b + iso + sae + wl_en + clk_int + BITS * sense + rises * c_dout);
    endfunction

    // read: the word at the edge reaches dout after the access time, and stays until the next read
    always @(posedge clk)
        if (ce === 1'b1 && we === 1'b0) begin
            energy = read_energy(dout, store[address]);
            dout <= #(access) store[address];
        end else if (ce !== 1'b0 && we !== 1'b1) begin
            dout <= #(access) 'x;
        end

    // write: the data latches shut t_capture after the edge
    always @(posedge clk) begin
        word = address;
        if (ce === 1'b1 && we === 1'b1) begin
            #(t_capture * 1e9) store[word] = din;
        end else if (ce !== 1'b0 && we !== 1'b0) begin
            #(t_capture * 1e9) store = 'x;
        end
    end
endmodule
