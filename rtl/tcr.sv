// ----------------------------------------------------------------------------
// tcr.sv  test-control register, serial mode select
// ----------------------------------------------------------------------------

module tcr (
    input  logic sck,
    input  logic sdi,
    input  logic sld,
    input  logic rst_n,
    output logic sdo,
    output logic inj_off,
    output logic mon_det,
    output logic mon_bias
);

    logic [1:0] shift_q;
    logic [1:0] mode_q;

    // shift register, MSB first on rising SCK
    always_ff @(posedge sck or negedge rst_n) begin
        if (!rst_n)
            shift_q <= 2'b00;
        else
            shift_q <= {shift_q[0], sdi};
    end

    // SLD is a strobe of its own, so a load works with SCK stopped
    always_ff @(posedge sld or negedge rst_n) begin
        if (!rst_n)
            mode_q <= 2'b00;
        else
            mode_q <= shift_q;
    end

    assign sdo = shift_q[1];

    // mode decode, all-zero is normal
    always_comb begin
        inj_off  = 1'b0;
        mon_det  = 1'b0;
        mon_bias = 1'b0;
        case (mode_q)
            2'b01: inj_off = 1'b1;
            2'b10: begin
                inj_off = 1'b1;
                mon_det = 1'b1;
            end
            2'b11: mon_bias = 1'b1;
            default: ;
        endcase
    end

endmodule
