// Does not compile: the begin has no end
module logic_broken_tb;
    initial begin
        $display("failures = 0");
endmodule
