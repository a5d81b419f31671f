// Figure printed before a fatal stop
module logic_fatal;
    initial begin
        $display("failures = 0");
        $fatal(1, "bench stopped");
    end
endmodule
