`timescale 1ns/1ps

module steer_seq_reset_tb;

    localparam real PERIOD = 2.5;
    localparam real FIRST_EDGE = 10.0;
    localparam int HELD_EDGES = 3;
    localparam int CYCLES = 2 * 17 * 16 + 40;
    localparam int REPORTED = 10;

    logic        clk;
    logic        rst_n_held, rst_n_early;
    logic [15:0] therm;

    // one copy held in reset over the first edges, one released before the first edge
    logic [69:0] held_outputs, early_outputs;

    steer_seq held (
        .clk(clk), .rst_n(rst_n_held), .therm(therm),
        .sel(held_outputs[16:0]), .off(held_outputs[33:17]), .calen(held_outputs[50:34]),
        .samp(held_outputs[67:51]), .preset(held_outputs[68]), .precal(held_outputs[69])
    );

    steer_seq early (
        .clk(clk), .rst_n(rst_n_early), .therm(therm),
        .sel(early_outputs[16:0]), .off(early_outputs[33:17]), .calen(early_outputs[50:34]),
        .samp(early_outputs[67:51]), .preset(early_outputs[68]), .precal(early_outputs[69])
    );

    int unknown_bits;
    int samples;
    int seed;

    function automatic int unknown_count(logic [69:0] bits);
        int count = 0;
        for (int index = 0; index < 70; index++)
            count += bits[index] !== 1'b0 && bits[index] !== 1'b1;
        return count;
    endfunction

    task automatic sample(string where);
        int found;
        found = unknown_count(held_outputs) + unknown_count(early_outputs);
        samples++;
        if (found > 0) begin
            if (unknown_bits == 0 || samples <= REPORTED)
                $display("UNKNOWN %0d bits at %0.3f ns (%s): held %b, early %b",
                         found, $realtime, where, held_outputs, early_outputs);
            unknown_bits += found;
        end
    endtask

    initial begin
        seed = 7;
        unknown_bits = 0;
        samples = 0;
        clk = 1'b0;
        therm = 16'h00ff;
        rst_n_held = 1'bx;
        rst_n_early = 1'bx;

        // power-up, RST_N low from time 0 with THERM defined
        #0;
        #0 rst_n_held = 1'b0;
        rst_n_early = 1'b0;
        #0.001 sample("reset, no edge yet");
        #2.0 sample("reset, no edge yet");
        therm = 16'h0fff;
        #0.5 sample("reset, no edge yet, code changed");
        #2.0 rst_n_early = 1'b1;
        #0.5 sample("one copy released, no edge yet");
        #(FIRST_EDGE - $realtime - 0.1) sample("just before the first edge");
        #0.1;

        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            clk = 1'b1;
            #0.1 sample(cycle < HELD_EDGES ? "edge in reset" : "edge after release");
            therm = 16'hffff >> ($unsigned($random(seed)) % 17);
            if (cycle == HELD_EDGES - 1)
                #1.0 rst_n_held = 1'b1;
            else
                #1.0;
            #0.15 clk = 1'b0;
            #1.15 sample("before the next edge");
            #0.1;
        end

        $display("SAMPLES %0d", samples);
        $display("UNKNOWN_BITS %0d", unknown_bits);
        $finish;
    end

endmodule
