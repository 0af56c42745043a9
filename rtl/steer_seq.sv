`timescale 1ns/1ps

// Sequencer of the calibrated current-steering array: slot counter, one-hot pointer of the
// cell under calibration, remapping of the thermometer bits through the spare (cell 16) and
// the switch phases of the handover table. Every control changes on a rising edge of CLK.
//
// Timing: the remapping of the next cycle is itself a register (map), loaded one edge ahead
// from the counter and the pointer, so that only THERM AND map and a 16-input OR lie before
// the SEL registers. The counter and the pointer take the synchronised reset synchronously,
// so no async-set flop sits on a timed path.
//
// Reset: the synchronised reset is cleared at once by RST_N, and it resets every output
// register asynchronously to the state of slot 16: the spare off its driver, on CAL and
// sampling, cells 0 to 15 on their own bits, no pre-set. The three spare bits that come up
// set are stored inverted, so that they use async-reset flops. While the reset lasts SEL is
// THERM itself (the remapping of slot 16 is the identity), so SEL is defined before the
// first clock edge and cells 0 to 15 follow their bits under reset, one edge sooner than
// in service.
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
    localparam logic [3:0]  RESET_COUNT = 4'd2;  // the calibration window of slot 16

    logic        reset_meta;
    logic        running;       // synchronised reset, low while in reset
    logic        registered;    // SEL comes from its registers, one edge after running
    logic [3:0]  count;         // cycle of the slot the outputs are being computed for
    logic [16:0] pointer;       // cell under calibration
    logic [16:0] map;           // cell that carries the spare's bit on the next edge
    logic        window;        // the next edge is inside the sampling window
    logic [16:0] following;
    logic [16:0] sel_q;
    logic [15:0] off_cells, calen_cells, samp_cells;
    logic        off_spare_n, calen_spare_n, samp_spare_n;

    // reset synchroniser, cleared at once by RST_N and released on the second edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            {running, reset_meta} <= 2'b00;
        else
            {running, reset_meta} <= {reset_meta, 1'b1};

    assign following = {pointer[15:0], pointer[16]};

    // counter, pointer and the registered remapping, reset synchronously
    always_ff @(posedge clk)
        if (!running) begin
            count   <= RESET_COUNT;
            pointer <= SPARE;
            map     <= SPARE;
            window  <= 1'b1;
        end else begin
            count <= count + 4'd1;
            if (count == 4'd15)
                pointer <= following;
            // the edges that make 15 and 0 of a slot already map the following cell
            map    <= count >= 4'd13 ? following : pointer;
            // SAMP of the cell under calibration is closed for cycles 3 to 12
            window <= count >= 4'd1 && count <= 4'd10;
        end

    // thermometer bits through the mapping; bit P goes to the spare
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            sel_q <= '0;
        else
            sel_q <= {|(therm & map[15:0]), therm & ~map[15:0]};

    // the select has a flop of its own with a small fanout, one edge after running, when
    // sel_q already holds THERM through the identity mapping of slot 16
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            registered <= 1'b0;
        else
            registered <= running;

    assign sel = registered ? sel_q : {1'b0, therm};

    // switch phases. A cell keeps CAL until its driver has taken the cleared off bit (the
    // drivers retime OFF on the next edge), and samples only while its off bit is set. CAL
    // is pre-set to the service level on the edge before the make, and to the calibration
    // level on the one edge between the break and the close of SAMP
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
            preset        <= count == 4'd13;
            precal        <= count == 4'd1;
        end

    assign off   = {~off_spare_n, off_cells};
    assign calen = {~calen_spare_n, calen_cells};
    assign samp  = {~samp_spare_n, samp_cells};

endmodule
