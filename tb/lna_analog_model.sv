// Real-valued stand-in for lna_analog in the logic benches
`timescale 1ns / 1ps

module lna_analog_model (
    input  logic [3:0] code,
    input  logic       pd,
    output real        gate,
    output real        gain_db
);

    // A 40 ns time constant brings the gate within 1% of its final value about 185 ns after the
    // enable, close to the 200 ns of the transistor-level transient.
    localparam real TimeConstantNs = 40.0;
    localparam real PowerDownGainDb = -25.0;

    // Gate bias at codes 0 and 15 from an operating point of lna_analog at tt, 27 C and 1.8 V;
    // the codes in between are taken on the straight line.
    localparam real GateCode0 = 0.790;
    localparam real GateCode15 = 0.849;

    real     start_volts = 0.0;
    real     target_volts = 0.0;
    realtime start_time = 0.0;

    // S21 at 2.4 GHz (dB), the tt sp-bench trim table of the extracted blocks
    function automatic real table_gain_db(input logic [3:0] value);
        case (value)
            4'd0:  return 12.55;
            4'd1:  return 12.82;
            4'd2:  return 13.07;
            4'd3:  return 13.29;
            4'd4:  return 13.50;
            4'd5:  return 13.69;
            4'd6:  return 13.87;
            4'd7:  return 14.03;
            4'd8:  return 14.19;
            4'd9:  return 14.33;
            4'd10: return 14.46;
            4'd11: return 14.59;
            4'd12: return 14.70;
            4'd13: return 14.81;
            4'd14: return 14.91;
            4'd15: return 15.01;
            default: return PowerDownGainDb;
        endcase
    endfunction

    function automatic real full_bias(input logic [3:0] value);
        return GateCode0 + (GateCode15 - GateCode0) * value / 15.0;
    endfunction

    function automatic real bias_now();
        return target_volts + (start_volts - target_volts) * $exp(-($realtime - start_time) / TimeConstantNs);
    endfunction

    // The linear gain follows the settled fraction of the bias and never drops below the
    // power-down feedthrough.
    function automatic real gain_now(input real volts);
        real settled;
        real linear;
        settled = volts / full_bias(code);
        linear = settled * 10.0 ** (table_gain_db(code) / 20.0);
        if (linear < 10.0 ** (PowerDownGainDb / 20.0)) return PowerDownGainDb;
        return 20.0 * $log10(linear);
    endfunction

    task automatic update_outputs();
        gate = bias_now();
        gain_db = gain_now(gate);
    endtask

    // New target on every change of pd or code; an unknown pd counts as power-down
    always @(code, pd) begin
        start_volts = bias_now();
        start_time = $realtime;
        target_volts = (pd === 1'b0 && !$isunknown(code)) ? full_bias(code) : 0.0;
        update_outputs();
    end

    // Outputs on a 1 ns grid between changes
    initial begin
        update_outputs();
        forever #1 update_outputs();
    end

endmodule
