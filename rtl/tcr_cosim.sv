// ----------------------------------------------------------------------------
// tcr_cosim.sv  tcr with vector ports for ngspice d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tcr_cosim (
    input  wire [4:0] pins_in,
    output wire [3:0] pins_out
);

    // d_cosim lists a vector MSB first:
    // [sck sdi sld rst_n vddd_ok] [sdo inj_off mon_det mon_bias]
    wire vddd_ok = pins_in[0];
    reg  waking  = 1'b0;

    tcr register (
        .sck     (pins_in[4]),
        .sdi     (pins_in[3]),
        .sld     (pins_in[2]),
        .rst_n   (pins_in[1] | waking),
        .sdo     (pins_out[3]),
        .inj_off (pins_out[2]),
        .mon_det (pins_out[1]),
        .mon_bias(pins_out[0])
    );

    // Power-up state for the reset test. With +preset=01 the flops wake in
    // that state as VDDD comes up. Silicon clears them at once while RSTN is
    // low, because the clear is level-sensitive; the edge-triggered model
    // sees the same through a 1 ps release of its reset input at wake.
    reg [1:0] preset;
    reg       has_preset = 1'b0;
    initial has_preset = $value$plusargs("preset=%b", preset);

    always @(posedge vddd_ok) begin
        if (has_preset) begin
            waking = 1'b1;
            force register.mode_q  = preset;
            force register.shift_q = preset;
            #0.001;
            release register.mode_q;
            release register.shift_q;
            #0.001;
            waking = 1'b0;
        end
    end

endmodule
