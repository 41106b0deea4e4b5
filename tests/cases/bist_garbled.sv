module bist_garbled;
    initial begin
        $display("failures = %0d", failures
    end
endmodule
