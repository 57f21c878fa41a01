// Reference kick probe

`timescale 1ns/1ps

module ref_kick_tb;

    real vinp = 0.8 + 0.25, vinn = 0.8 - 0.25;
    logic clk = 1'b0, pd = 1'b0;
    logic [9:0] dout;
    logic dvalid;

    jurvo_model #(.NOISE(1'b0)) dut (
        .VINP   (vinp),
        .VINN   (vinn),
        .CLK    (clk),
        .PD     (pd),
        .DOUT   (dout),
        .DVALID (dvalid)
    );

    // Run a 20 MHz clock after a power-down pulse
    initial begin
        #2 pd = 1'b1;
        #20 pd = 1'b0;
    end

    always #25 clk = ~clk;

    // Print both references' errors once the first stage-1 request has switched
    initial begin
        wait (dut.loaded);
        wait (dut.up1_seen != 5'b0 || dut.dn1_seen != 5'b0);
        #0.001;
        $display("testbench: switched up %b down %b", dut.up1_seen, dut.dn1_seen);
        $display("vrefp_error = %.9e", dut.vrefp_error);
        $display("vrefn_error = %.9e", dut.vrefn_error);
        $finish;
    end

    initial begin
        #5000;
        $fatal(1, "testbench: no stage-1 request switched in 5 us");
    end

endmodule
