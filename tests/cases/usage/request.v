// Request line
module request (req_in, req_out);
    input req_in;
    output req_out;
    wire req_n, req_late;

    at12t_inv_1 u_inv (.A(req_in), .Y(req_n));
    at12t_dlyr_m u_delay (.A(req_n), .Y(req_late));
    at12t_inv_1 u_out (.A(req_late), .Y(req_out));
endmodule
