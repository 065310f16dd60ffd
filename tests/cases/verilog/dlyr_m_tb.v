// Delay cell model testbench: prints when Y rises and falls
`timescale 1ns / 1ps
module dlyr_m_tb;
    reg a = 1'b0;
    wire y;

    at12t_dlyr_m dut (.Y(y), .A(a));

    // Skip the power-up settling of Y from x
    always @(posedge y) if ($realtime > 1.0) $display("rise %0.3f", $realtime);
    always @(negedge y) if ($realtime > 1.0) $display("fall %0.3f", $realtime);

    initial begin
        #20 a = 1'b1;
        #40 a = 1'b0;
        #40 $finish;
    end
endmodule
