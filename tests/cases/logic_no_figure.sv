// Progress with no figure
module logic_no_figure;
    initial begin
        $display("bench: 4 searches");
        $finish;
    end
endmodule
