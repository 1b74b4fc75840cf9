// Reset test of wake_seq: every output must be known once a clear is applied.
`timescale 1ns / 1ps

module wake_seq_reset_tb;

    localparam real PERIOD = 30517.578125;

    logic clk;
    logic en;
    logic rst_n;
    logic pd_b, boost, ready;
    logic clock_on = 1'b0;

    int unknown_outputs = 0;
    int checks = 0;

    wake_seq dut (
        .clk(clk), .en(en), .rst_n(rst_n),
        .pd_b(pd_b), .boost(boost), .ready(ready)
    );

    always begin
        wait (clock_on);
        #(PERIOD / 2.0) clk = 1'b1;
        #(PERIOD / 2.0) clk = 1'b0;
    end

    task automatic check(input string where);
        checks++;
        if ($isunknown(pd_b))  begin unknown_outputs++; $display("%s: pd_b = %b", where, pd_b);   end
        if ($isunknown(boost)) begin unknown_outputs++; $display("%s: boost = %b", where, boost); end
        if ($isunknown(ready)) begin unknown_outputs++; $display("%s: ready = %b", where, ready); end
    endtask

    // Every register and the gate latch go back to x, as at power-up.
    task automatic scramble();
        force dut.gate_open = 1'bx;
        force dut.sync_first = 1'bx;
        force dut.pd_b = 1'bx;
        force dut.count = 'x;
        force dut.boost = 1'bx;
        force dut.ready = 1'bx;
        #1;
        release dut.gate_open;
        release dut.sync_first;
        release dut.pd_b;
        release dut.count;
        release dut.boost;
        release dut.ready;
    endtask

    task automatic run_checked(input int cycles, input string where);
        repeat (cycles) begin
            @(negedge clk);
            #1;
            check(where);
        end
    endtask

    initial begin
        // POWER-UP, rst_n FIRST
        #10;
        rst_n = 1'b0;
        #5;
        check("rst_n low, en and clk unknown");
        clk = 1'b0;
        clock_on = 1'b1;
        en = 1'b1;
        run_checked(4, "rst_n low, en high");
        rst_n = 1'b1;
        run_checked(130, "after rst_n release");

        // POWER-UP, en FIRST
        clock_on = 1'b0;
        #PERIOD;
        clk = 1'bx;
        en = 1'bx;
        rst_n = 1'bx;
        scramble();
        #10;
        en = 1'b0;
        #5;
        check("en low, rst_n and clk unknown");
        clk = 1'b0;
        clock_on = 1'b1;
        run_checked(4, "en low, rst_n unknown");
        rst_n = 1'b1;
        run_checked(4, "en low");
        en = 1'b1;
        run_checked(130, "after en release");

        // STATE LOST WHILE RUNNING
        for (int i = 0; i < 8; i++) begin
            @(posedge clk);
            #(i * PERIOD / 8.0 + 100.0);
            scramble();
            if (i % 2 == 0) rst_n = 1'b0;
            else en = 1'b0;
            #5;
            check("clear over unknown state");
            run_checked(2, "clear held");
            rst_n = 1'b1;
            en = 1'b1;
            run_checked(125, "after release");
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
