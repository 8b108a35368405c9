// Reset test of lna_ctrl: counts output bits that are x or z after reset, on RTL or gates
`timescale 1ns / 1ps

module lna_ctrl_reset_tb;

    localparam time Period = 20;
    localparam time Settle = 5;

    // Everything starts unknown, as at power-up, with the clock stopped
    logic       clk = 1'b0;
    logic       clock_running = 1'b0;
    logic       rst_n = 1'bx;
    logic       we = 1'bx;
    logic       addr = 1'bx;
    logic [3:0] wdata = 4'bxxxx;
    wire  [3:0] code;
    wire        pd;
    wire        ready;
    wire  [5:0] outputs = {code, pd, ready};

    int unknown_outputs = 0;
    bit watching = 1'b0;

    lna_ctrl dut (
        .clk  (clk),
        .rst_n(rst_n),
        .we   (we),
        .addr (addr),
        .wdata(wdata),
        .code (code),
        .pd   (pd),
        .ready(ready)
    );

    always #(Period / 2) if (clock_running) clk = ~clk;

    // Unknown bits at a checkpoint
    task automatic look(input string point);
        int found = 0;
        for (int index = 0; index < 6; index++) begin
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) found++;
        end
        if (found > 0) begin
            unknown_outputs += found;
            $display("UNKNOWN %0d ns %s: code=%b pd=%b ready=%b", $time, point, code, pd, ready);
        end
    endtask

    // Between the checkpoints, any output that turns unknown once reset has acted
    always @(outputs) if (watching) look("output change");

    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
        #Settle;
    endtask

    task automatic write(input logic address, input logic [3:0] data);
        @(negedge clk);
        we = 1'b1;
        addr = address;
        wdata = data;
        @(posedge clk);
        #Settle;
        we = 1'b0;
    endtask

    // Data inputs of an idle bus, at both levels and unknown
    task automatic idle_inputs(input int step);
        case (step % 3)
            0: begin addr = 1'b0; wdata = 4'b0000; end
            1: begin addr = 1'b1; wdata = 4'b1111; end
            default: begin addr = 1'bx; wdata = 4'bxxxx; end
        endcase
    endtask

    initial begin
        // Reset with the clock stopped low and every input unknown
        #2;
        rst_n = 1'b0;
        #Settle;
        look("reset asserted, clock stopped low");
        watching = 1'b1;
        #50;
        look("reset held, clock stopped low");

        // Clock running under reset, inputs unknown and then at both levels
        clock_running = 1'b1;
        clocks(3);
        look("reset held, clock running, inputs unknown");
        for (int pattern = 0; pattern < 8; pattern++) begin
            @(negedge clk);
            {we, addr} = pattern[1:0];
            wdata = pattern[2] ? 4'b1111 : 4'b0000;
            clocks(1);
            look($sformatf("reset held, we=%b addr=%b wdata=%b", we, addr, wdata));
        end

        // Release with we low; addr and wdata may be anything
        @(negedge clk);
        we = 1'b0;
        addr = 1'bx;
        wdata = 4'bxxxx;
        rst_n = 1'b1;
        #1;
        look("right after release");
        clocks(1);
        look("first edge after release");
        for (int step = 0; step < 12; step++) begin
            @(negedge clk);
            idle_inputs(step);
            clocks(1);
        end
        look("twelve edges after release, we low");

        // A whole wake-up from the reset state of the counter
        write(1'b0, 4'd5);
        write(1'b1, 4'b0001);
        look("enable written");
        for (int step = 0; step < 70; step++) begin
            @(negedge clk);
            idle_inputs(step);
            clocks(1);
            if (step == 30) look("in mid-wake-up");
        end
        look("after the wake-up");

        // Asynchronous reset between edges with the clock running
        @(posedge clk);
        #3;
        rst_n = 1'b0;
        we = 1'bx;
        addr = 1'bx;
        wdata = 4'bxxxx;
        #Settle;
        look("reset edge, clock running");
        clocks(4);
        look("reset held, clock running");
        @(negedge clk);
        we = 1'b0;
        rst_n = 1'b1;
        clocks(5);
        look("five edges after release, we low");

        // Reset with the clock stopped high
        write(1'b1, 4'b0001);
        @(posedge clk);
        clock_running = 1'b0;
        #Settle;
        we = 1'bx;
        addr = 1'bx;
        wdata = 4'bxxxx;
        rst_n = 1'b0;
        #Settle;
        look("reset asserted, clock stopped high");
        #100;
        we = 1'b0;
        rst_n = 1'b1;
        #Settle;
        look("released, clock stopped high");
        #100;
        clock_running = 1'b1;
        clocks(5);
        look("clock restarted after reset");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Watchdog: a test that hangs ends with an error and no count
    initial begin
        #1ms;
        $fatal(1, "reset test still running at %0d ns", $time);
    end

endmodule
