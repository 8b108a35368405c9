// Self-checking testbench of lna_ctrl around the real-valued model of the analog part
`timescale 1ns / 1ps

module lna_ctrl_tb;

    localparam time Period = 20;
    localparam time Settle = 5;
    localparam int WakeClocks = 64;
    localparam int MaxEdges = 100;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       we = 1'b0;
    logic       addr = 1'b0;
    logic [3:0] wdata = 4'd0;
    logic [3:0] code;
    logic       pd;
    logic       ready;
    real        gate;
    real        gain_db;

    int      failures = 0;
    int      edges;
    int      toggle;
    realtime write_time;
    realtime first_write_time;
    realtime ready_rise_time = -1.0;
    realtime ready_fall_time = -1.0;
    realtime pd_rise_time = -1.0;
    realtime pd_fall_time = -1.0;
    real     gate_at_ready;
    real     gain_at_ready;
    real     first_gain;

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

    lna_analog_model analog (
        .code   (code),
        .pd     (pd),
        .gate   (gate),
        .gain_db(gain_db)
    );

    // 50 MHz clock
    always #(Period / 2) clk = ~clk;

    // Edge times and the model at ready
    always @(posedge ready) begin
        ready_rise_time = $realtime;
        gate_at_ready = gate;
        gain_at_ready = gain_db;
    end
    always @(negedge ready) ready_fall_time = $realtime;
    always @(posedge pd) pd_rise_time = $realtime;
    always @(negedge pd) pd_fall_time = $realtime;

    task automatic check(input string name, input bit pass);
        if (!pass) begin
            failures++;
            $display("FAIL %0d ns %s: code=%b pd=%b ready=%b", $time, name, code, pd, ready);
        end
    endtask

    // Inputs change on the falling edge; the task returns Settle after the rising edge that
    // takes the write, with we low again well before the next one.
    task automatic write(input logic address, input logic [3:0] data);
        @(negedge clk);
        we = 1'b1;
        addr = address;
        wdata = data;
        @(posedge clk);
        write_time = $realtime;
        #Settle;
        we = 1'b0;
        addr = ~address;
        wdata = ~data;
    endtask

    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
        #Settle;
    endtask

    // Rising edges from the last write until ready, MaxEdges if it never comes
    task automatic edges_to_ready(output int count);
        count = 0;
        while (ready !== 1'b1 && count < MaxEdges) begin
            clocks(1);
            count++;
        end
    endtask

    function automatic bit on_edge(input realtime event_time, input realtime edge_time);
        return event_time >= edge_time && event_time < edge_time + Settle;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    initial begin
        // Reset values
        #2;
        rst_n = 1'b0;
        #Settle;
        check("reset code = 8", code === 4'd8);
        check("reset pd = 1", pd === 1'b1);
        check("reset ready = 0", ready === 1'b0);
        clocks(3);
        check("reset holds with the clock running", code === 4'd8 && pd === 1'b1 && ready === 1'b0);
        @(negedge clk);
        rst_n = 1'b1;
        clocks(2);
        check("reset values after release", code === 4'd8 && pd === 1'b1 && ready === 1'b0);
        check("model gain in power-down", gain_db < -24.9);

        // CODE writes
        for (int value = 0; value < 16; value += 3) begin
            write(1'b0, value[3:0]);
            check($sformatf("CODE write of %0d", value), code === value[3:0]);
            check($sformatf("CODE write of %0d leaves pd and ready", value), pd === 1'b1 && ready === 1'b0);
        end

        // Nothing written with we low
        @(negedge clk);
        addr = 1'b0;
        wdata = 4'd6;
        clocks(3);
        check("no CODE write with we low", code === 4'd15);
        @(negedge clk);
        addr = 1'b1;
        wdata = 4'b0001;
        clocks(3);
        check("no CTRL write with we low", pd === 1'b1 && ready === 1'b0);

        // Enable, wake-up count and bias at ready
        write(1'b0, 4'd9);
        write(1'b1, 4'b0001);
        check("enable clears pd on the write edge", pd === 1'b0 && on_edge(pd_fall_time, write_time));
        check("ready low at the enable", ready === 1'b0);
        check("enable keeps code", code === 4'd9);
        edges_to_ready(edges);
        check($sformatf("ready on edge %0d after the enable, expected %0d", edges, WakeClocks),
              edges == WakeClocks);
        check($sformatf("ready %0.1f ns after the enable, expected %0d ns", ready_rise_time - write_time,
                        WakeClocks * Period),
              on_edge(ready_rise_time, write_time + WakeClocks * Period));
        clocks(40);
        check($sformatf("gate at ready %0.4f V, more than 1%% from its final %0.4f V", gate_at_ready, gate),
              magnitude(gate_at_ready - gate) <= 0.01 * gate);

        // Enable while already enabled
        write(1'b1, 4'b0001);
        check("enable while ready keeps pd and ready", pd === 1'b0 && ready === 1'b1);
        clocks(WakeClocks + 6);
        check("enable while ready restarts nothing", ready === 1'b1 && ready_fall_time < write_time);

        // Nothing written with we low while enabled
        @(negedge clk);
        addr = 1'b1;
        wdata = 4'b0000;
        clocks(3);
        check("no disable with we low", pd === 1'b0 && ready === 1'b1);
        @(negedge clk);
        addr = 1'b0;
        wdata = 4'd2;
        clocks(3);
        check("no CODE write with we low while enabled", code === 4'd9);

        // Disable on the edge of the write
        write(1'b1, 4'b0000);
        check("disable sets pd", pd === 1'b1);
        check("disable clears ready", ready === 1'b0);
        check("pd rises on the edge of the disabling write", on_edge(pd_rise_time, write_time));
        check("ready falls on the edge of the disabling write", on_edge(ready_fall_time, write_time));
        check("disable keeps code", code === 4'd9);
        clocks(MaxEdges);
        check("ready stays low while disabled", ready === 1'b0 && pd === 1'b1);
        check("model gain back in power-down", gain_db < -24.9);

        // Disable in mid-wake-up
        write(1'b1, 4'b0001);
        clocks(30);
        write(1'b1, 4'b1110);
        check("disable in mid-wake-up sets pd", pd === 1'b1 && on_edge(pd_rise_time, write_time));
        clocks(MaxEdges);
        check("no ready after a disable in mid-wake-up", ready === 1'b0 && ready_rise_time < write_time);

        // Enable again in mid-wake-up, with a CODE write on the way
        // The two later writes take edges 20 and 21 after the first enable.
        write(1'b1, 4'b0001);
        first_write_time = write_time;
        clocks(19);
        write(1'b1, 4'b0001);
        write(1'b0, 4'd9);
        edges_to_ready(edges);
        edges += 21;
        check($sformatf("second enable in mid-wake-up: ready on edge %0d, expected %0d", edges, WakeClocks),
              edges == WakeClocks);
        check("ready 64 clocks after the first of two enables",
              on_edge(ready_rise_time, first_write_time + WakeClocks * Period));

        // Ten enable toggles keep code and gain
        // Every other toggle also sets the unused CTRL bits, which must change nothing.
        write(1'b1, 4'b0000);
        write(1'b0, 4'd11);
        clocks(15);
        for (toggle = 0; toggle < 10; toggle++) begin
            write(1'b1, toggle % 2 ? 4'b1111 : 4'b0001);
            check($sformatf("enable %0d keeps code", toggle + 1), code === 4'd11);
            edges_to_ready(edges);
            check($sformatf("wake-up %0d: ready on edge %0d, expected %0d", toggle + 1, edges, WakeClocks),
                  edges == WakeClocks);
            if (toggle == 0) begin
                first_gain = gain_at_ready;
            end else begin
                check($sformatf("wake-up %0d: gain %0.3f dB, expected %0.3f dB as after the first",
                                toggle + 1, gain_at_ready, first_gain),
                      magnitude(gain_at_ready - first_gain) < 0.001);
            end
            write(1'b1, toggle % 2 ? 4'b1110 : 4'b0000);
            check($sformatf("disable %0d keeps code", toggle + 1), code === 4'd11);
            clocks(15);
        end

        // Reset in mid-wake-up
        write(1'b1, 4'b0001);
        clocks(30);
        @(posedge clk);
        #3;
        rst_n = 1'b0;
        #Settle;
        check("reset in mid-wake-up acts without a clock edge",
              code === 4'd8 && pd === 1'b1 && ready === 1'b0);
        clocks(3);
        check("reset in mid-wake-up holds with the clock running",
              code === 4'd8 && pd === 1'b1 && ready === 1'b0);
        @(negedge clk);
        rst_n = 1'b1;
        clocks(MaxEdges);
        check("no wake-up resumes after the reset", pd === 1'b1 && ready === 1'b0);
        write(1'b1, 4'b0001);
        edges_to_ready(edges);
        check($sformatf("enable after the reset: ready on edge %0d, expected %0d", edges, WakeClocks),
              edges == WakeClocks);

        $display("failures = %0d", failures);
        $finish;
    end

    // Watchdog
    initial begin
        #1ms;
        failures++;
        $display("FAIL watchdog at %0d ns", $time);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
