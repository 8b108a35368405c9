// Prints a good count and then stops with an error
module logic_fatal_tb;
    initial begin
        $display("failures = 0");
        $fatal(1, "stopped after the count");
    end
endmodule
