// ----------------------------------------------------------------------------
// tb_regreset.sv  tcr outputs after reset from an unknown state
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_regreset;

    logic sck;
    logic sdi;
    logic sld;
    logic rst_n;
    wire  sdo;
    wire  inj_off;
    wire  mon_det;
    wire  mon_bias;

    tcr dut (
        .sck     (sck),
        .sdi     (sdi),
        .sld     (sld),
        .rst_n   (rst_n),
        .sdo     (sdo),
        .inj_off (inj_off),
        .mon_det (mon_det),
        .mon_bias(mon_bias)
    );

    function automatic int unknown(input logic [3:0] levels);
        int count = 0;
        for (int i = 0; i < 4; i++)
            if ($isunknown(levels[i]))
                count++;
        return count;
    endfunction

    // Every flop starts at X and RSTN at X, so the step to low is a
    // negedge in every simulator and no reset happens before it.
    initial begin
        sck   = 1'b0;
        sdi   = 1'b0;
        sld   = 1'b0;
        rst_n = 1'bx;
        #100;
        $display("unknown_before_reset = %0d", unknown({sdo, inj_off, mon_det, mon_bias}));

        // reset held as the tester idles
        rst_n = 1'b0;
        #500;
        rst_n = 1'b1;
        #1000;

        $display("sdo inj_off mon_det mon_bias: %b %b %b %b", sdo, inj_off, mon_det, mon_bias);
        $display("unknown_outputs = %0d", unknown({sdo, inj_off, mon_det, mon_bias}));
        $finish;
    end

    // watchdog in simulated time
    initial begin
        #100000;
        $display("regreset: watchdog expired");
        $fatal(1);
    end

endmodule
