// Two-input AND
module and2 (a, b, y);
    input a, b;
    output y;

    assign y = a & b;
endmodule
