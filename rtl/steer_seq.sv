`timescale 1ns/1ps

module steer_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] therm,
    output logic [16:0] sel,
    output logic [16:0] off,
    output logic [16:0] calen,
    output logic [16:0] samp,
    output logic        preset,
    output logic        precal
);

    localparam logic [16:0] SPARE = 17'h10000;
    localparam logic [15:0] RESET_CYCLE = 16'h0004;  // cycle 2, the calibration window of slot 16

    logic        reset_meta;
    logic        running;       // synchronised reset, low while in reset
    logic        registered;    // SEL comes from its registers, one edge after running
    logic [15:0] cycle;         // one-hot cycle of the slot the outputs are computed for
    logic [16:0] pointer;       // cell under calibration
    logic [16:0] map;           // cell whose bit the spare carries after the next edge
    logic        turn;          // the next edge makes 15 or 0 of a slot, or ends it
    logic        last;          // the next edge ends the slot
    logic        window;        // the next edge is inside the sampling window
    logic [15:0] cycle_x;       // the same, each XOR its reset value
    logic [16:0] pointer_x, map_x;
    logic        window_n;
    logic [16:0] following;
    logic [15:0] cells_q;
    logic [1:0]  spare_q;       // the spare's bit from either half of the mapping
    logic [15:0] off_cells, calen_cells, samp_cells;
    logic        off_spare_n, calen_spare_n, samp_spare_n;

    // reset synchroniser, cleared at once by RST_N and released on the second edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            {running, reset_meta} <= 2'b00;
        else
            {running, reset_meta} <= {reset_meta, 1'b1};

    assign following = {pointer[15:0], pointer[16]};

    // cycle, pointer and the registered remapping. The cycle is a one-hot ring, which needs
    // no adder, and its decodes are registered one edge early, so that the 17 muxes of the
    // pointer and the mapping hang on a flop. A synchronous reset from the synchroniser put
    // its fanout of 40 on the slow corner's critical path, so these registers are reset
    // with the outputs, and the bits that come up set are stored inverted
    always_ff @(posedge clk or negedge running)
        if (!running) begin
            cycle_x   <= '0;
            pointer_x <= '0;
            map_x     <= '0;
            turn      <= 1'b0;
            last      <= 1'b0;
            window_n  <= 1'b0;
        end else begin
            cycle_x <= {cycle[14:0], cycle[15]} ^ RESET_CYCLE;
            if (last)
                pointer_x <= following ^ SPARE;
            // the edges that make 15 and 0 of a slot already map the following cell
            map_x    <= (turn ? following : pointer) ^ SPARE;
            turn     <= |cycle[14:12];
            last     <= cycle[14];
            // SAMP of the cell under calibration is closed for cycles 3 to 12; the flag is set
            // and cleared rather than decoded from ten bits of the ring
            window_n <= ~(cycle[1] | window & ~cycle[11]);
        end

    assign cycle   = cycle_x ^ RESET_CYCLE;
    assign pointer = pointer_x ^ SPARE;
    assign map     = map_x ^ SPARE;
    assign window  = ~window_n;

    // thermometer bits through the mapping; bit P goes to the spare, whose OR is split over
    // two registers to keep the 16-input OR off the slow corner's critical path. No reset,
    // because the mux below shows THERM until these registers hold it through the mapping
    // of slot 16
    always_ff @(posedge clk) begin
        cells_q <= therm & ~map[15:0];
        spare_q <= {|(therm[15:8] & map[15:8]), |(therm[7:0] & map[7:0])};
    end

    // the select has a flop of its own with a small fanout, one edge after running, when
    // cells_q and spare_q already hold THERM through the identity mapping of slot 16
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            registered <= 1'b0;
        else
            registered <= running;

    assign sel = registered ? {|spare_q, cells_q} : {1'b0, therm};

    // switch phases, reset at once to the state of slot 16 (the spare off its driver, on CAL
    // and sampling) so that they are defined before the first edge; the spare's three bits
    // are stored inverted, which keeps async-set flops out. A cell keeps CAL until its
    // driver has taken the cleared off bit (the drivers retime OFF on the next edge), and
    // samples only while its off bit is set. CAL is pre-set to the service level on the
    // edge before the make, and to the calibration level on the one edge between the break
    // and the close of SAMP
    always_ff @(posedge clk or negedge running)
        if (!running) begin
            off_cells     <= '0;
            calen_cells   <= '0;
            samp_cells    <= '0;
            off_spare_n   <= 1'b0;
            calen_spare_n <= 1'b0;
            samp_spare_n  <= 1'b0;
            preset        <= 1'b0;
            precal        <= 1'b0;
        end else begin
            off_cells     <= map[15:0];
            calen_cells   <= pointer[15:0] | map[15:0] | off[15:0];
            samp_cells    <= window ? pointer[15:0] & off[15:0] : '0;
            off_spare_n   <= ~map[16];
            calen_spare_n <= ~(pointer[16] | map[16] | off[16]);
            samp_spare_n  <= ~(window & pointer[16] & off[16]);
            preset        <= cycle[13];
            precal        <= cycle[1];
        end

    assign off   = {~off_spare_n, off_cells};
    assign calen = {~calen_spare_n, calen_cells};
    assign samp  = {~samp_spare_n, samp_cells};

endmodule
