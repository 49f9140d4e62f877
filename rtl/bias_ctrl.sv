// Bias distributor control decode

`default_nettype none

module bias_ctrl (
    input  wire       pd,
    input  wire       range_sel,
    input  wire [4:0] trim,
    output wire       en,
    output wire       en_b,
    output wire       rng,
    output wire       rng_b,
    output wire [4:0] bits,
    output wire [4:0] bits_b
);

    // Gate every switch control with power-down
    // While pd is high every output holds its safe state (block off, 10 uA range,
    // trim bits 0), so a pin left unknown during power-up never reaches the analog blocks.
    wire active = ~pd;

    assign en     = active;
    assign en_b   = pd;
    assign rng    = range_sel & active;
    assign rng_b  = ~rng;
    assign bits   = trim & {5{active}};
    assign bits_b = ~bits;

endmodule

`default_nettype wire
