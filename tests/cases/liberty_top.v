// A tiny design around one twin_rf16x8 (the Liberty cell), for tests/test_liberty.py: OpenSTA links it
// against each views/twin_rf16x8_<corner>.lib and times the read, write and transfer pins through it.
module liberty_top (
    input  wire        pc, ta2b, tb2a, we_a, we_b,
    input  wire [15:0] rwl_a, wwl_a, rwl_b, wwl_b,
    input  wire [7:0]  din_a, din_b,
    output wire [7:0]  dout_a, dout_b
);
    twin_rf16x8 rf (.pc(pc), .ta2b(ta2b), .tb2a(tb2a), .rwl_a(rwl_a), .wwl_a(wwl_a), .rwl_b(rwl_b),
                    .wwl_b(wwl_b), .we_a(we_a), .we_b(we_b), .din_a(din_a), .din_b(din_b),
                    .dout_a(dout_a), .dout_b(dout_b));
endmodule
