// Known figure after progress lines
module logic_figure;
    initial begin
        $display("bench: 4 searches");
        $display("failures = 3");
        $finish;
    end
endmodule
