// Behavioural model of the twin register file block twin_rf (16 words x 8 bits by default), the function
// of latchmargin/cells/twin_rf.spice.j2 at its pins. Pins and timing: views/twin_rf16x8_pins.md.
//   P1 (pc high): read bitlines precharged, every DOUT low; ta2b (or tb2a) high copies all of file A into
//                 file B (or B into A), in that one phase.
//   P2 (pc low):  a read word line high discharges its bitlines where the word holds 1, so DOUT shows the
//                 word and keeps it until the next precharge (a discharged bitline stays low; several rows
//                 at once give the OR, as the wired bitline does); a write word line with we high writes din.
// Decoding is outside the block: word lines are one-hot at the pins. Storage starts unknown (x).
`timescale 1ns/1ps
module twin_rf16x8 #(parameter ROWS = 16, parameter COLS = 8) (
    input  wire            pc,
    input  wire            ta2b,
    input  wire            tb2a,
    input  wire [ROWS-1:0] rwl_a, wwl_a, rwl_b, wwl_b,
    input  wire            we_a, we_b,
    input  wire [COLS-1:0] din_a, din_b,
    output reg  [COLS-1:0] dout_a, dout_b
);
    reg [COLS-1:0] mem_a [0:ROWS-1];
    reg [COLS-1:0] mem_b [0:ROWS-1];
    integer r;

    // transfer: one phase copies the whole file; both directions at once is not a legal operation
    always @(posedge ta2b) if (!tb2a) for (r = 0; r < ROWS; r = r + 1) mem_b[r] = mem_a[r];
    always @(posedge tb2a) if (!ta2b) for (r = 0; r < ROWS; r = r + 1) mem_a[r] = mem_b[r];
    always @(posedge ta2b or posedge tb2a)
        if (ta2b && tb2a) for (r = 0; r < ROWS; r = r + 1) begin mem_a[r] = {COLS{1'bx}}; mem_b[r] = {COLS{1'bx}}; end

    // write: level-sensitive, while the word line and write enable are high
    always @* if (we_a) for (r = 0; r < ROWS; r = r + 1) if (wwl_a[r]) mem_a[r] = din_a;
    always @* if (we_b) for (r = 0; r < ROWS; r = r + 1) if (wwl_b[r]) mem_b[r] = din_b;

    // read: precharge clears the sense outputs; a selected word discharges (sets) them until the next one
    always @* begin
        if (pc) dout_a = {COLS{1'b0}};
        else for (r = 0; r < ROWS; r = r + 1) if (rwl_a[r]) dout_a = dout_a | mem_a[r];
    end
    always @* begin
        if (pc) dout_b = {COLS{1'b0}};
        else for (r = 0; r < ROWS; r = r + 1) if (rwl_b[r]) dout_b = dout_b | mem_b[r];
    end
endmodule
