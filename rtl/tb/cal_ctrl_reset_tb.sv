// Reset test of cal_ctrl: no output may be X or Z once reset is applied
`timescale 1ns / 1ps

module cal_ctrl_reset_tb;

    localparam real CLK_PERIOD = 50.0;
    localparam real OSC_HALF_PERIOD = 9.1;

    logic clk = 1'b0;
    logic clk_run = 1'b1;
    logic rst_n;
    logic osc = 1'b0;
    logic [5:0] code;
    logic osc_en, cal_done, cal_error;

    cal_ctrl dut (
        .clk(clk), .rst_n(rst_n), .osc(osc),
        .code(code), .osc_en(osc_en), .cal_done(cal_done), .cal_error(cal_error)
    );

    always #(CLK_PERIOD / 2) if (clk_run) clk = ~clk;

    always begin
        if (osc_en === 1'b1) begin
            #OSC_HALF_PERIOD osc = ~osc;
        end else begin
            osc = 1'b0;
            @(osc_en);
        end
    end

    int unknown_outputs = 0;
    int checks = 0;
    int reset_errors = 0;
    bit finished = 0;

    task automatic check_known();
        checks++;
        if ((^{code, osc_en, cal_done, cal_error}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("unknown output at %t: code %b osc_en %b cal_done %b cal_error %b",
                         $realtime, code, osc_en, cal_done, cal_error);
        end
    endtask

    task automatic check_reset_values(input string where);
        if (code !== 6'd32 || osc_en !== 1'b0 || cal_done !== 1'b0 || cal_error !== 1'b0) begin
            reset_errors++;
            $display("%s: code %b osc_en %b cal_done %b cal_error %b",
                     where, code, osc_en, cal_done, cal_error);
        end
    endtask

    // Sample on every clk and osc edge and every output change
    initial begin
        #0.001;
        forever begin
            @(clk or osc or code or osc_en or cal_done or cal_error or rst_n);
            #0.001 check_known();
        end
    end

    initial begin
        rst_n = 1'b0;
        #0.01 check_reset_values("at power-up in reset");

        // Full calibration
        #520.3 rst_n = 1'b1;
        wait (cal_done === 1'b1);
        repeat (10) @(posedge clk);

        // Reset in the middle of a window
        rst_n = 1'b0;
        #1 check_reset_values("mid-run reset");
        #437.9 rst_n = 1'b1;
        repeat (100) @(posedge clk);

        // Reset pulse shorter than a clk cycle
        #13.2 rst_n = 1'b0;
        #7.5 check_reset_values("short reset pulse");
        rst_n = 1'b1;
        repeat (60) @(posedge clk);

        // Reset with the clock stopped
        clk_run = 1'b0;
        #100 rst_n = 1'b0;
        #1 check_reset_values("reset without clk");
        #300 clk_run = 1'b1;
        #211.7 rst_n = 1'b1;
        wait (cal_done === 1'b1);
        repeat (20) @(posedge clk);
        finished = 1;

        // A run that stops short of its end counts as an unknown output
        $display("checks = %0d", checks);
        $display("reset_errors = %0d", reset_errors);
        $display("unknown_outputs = %0d", unknown_outputs + reset_errors);
        $finish;
    end

    initial begin
        #2ms;
        $display("timeout before the end of the reset sequence");
        $display("unknown_outputs = %0d", unknown_outputs + reset_errors + 1);
        $finish;
    end

endmodule
