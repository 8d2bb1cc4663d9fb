// ----------------------------------------------------------------------------
// tcr_cosim.sv  tcr with vector ports for ngspice d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tcr_cosim (
    input  wire [3:0] pins_in,
    output wire [3:0] pins_out
);

    // d_cosim lists a vector MSB first: [sck sdi sld rst_n] [sdo inj_off mon_det mon_bias]
    tcr register (
        .sck     (pins_in[3]),
        .sdi     (pins_in[2]),
        .sld     (pins_in[1]),
        .rst_n   (pins_in[0]),
        .sdo     (pins_out[3]),
        .inj_off (pins_out[2]),
        .mon_det (pins_out[1]),
        .mon_bias(pins_out[0])
    );

    // Power-up state for the reset test: +preset=01 wakes the mode flops in
    // that state, as they may when VDDD rises.
    reg [1:0] preset;
    initial begin
        if ($value$plusargs("preset=%b", preset)) begin
            #0;
            force register.mode_q = preset;
            force register.shift_q = preset;
            #0.001;
            release register.mode_q;
            release register.shift_q;
        end
    end

endmodule
