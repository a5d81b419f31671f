// Known figure and reported figure after progress lines
module logic_reported;
    initial begin
        $display("bench: 3 windows");
        $display("tracking_code_steps = 17");
        $display("failures = 2");
        $finish;
    end
endmodule
