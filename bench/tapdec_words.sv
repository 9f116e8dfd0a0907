`timescale 1ns/1ps
// Decodes latched tap words from a file with the product's tab decoder, one phase code a line.
module tapdec_words;
    logic [14:0] words [0:4095];
    logic [14:0] q;
    logic [4:0]  p;
    string       path;
    int          n;

    mrt_tapdec u_dec (.q(q), .p(p));

    initial begin
        if (!$value$plusargs("words=%s", path) || !$value$plusargs("n=%d", n)) begin
            $display("tapdec_words: +words=FILE +n=COUNT needed");
            $finish(1);
        end
        $readmemb(path, words);
        for (int i = 0; i < n; i++) begin
            q = words[i];
            #1;
            $display("p = %0d", p);
        end
        $finish;
    end
endmodule
