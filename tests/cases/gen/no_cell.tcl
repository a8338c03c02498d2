gcg::gen::place polycon {x 0.3 y 1.5}
