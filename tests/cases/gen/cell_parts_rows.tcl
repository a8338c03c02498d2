# two nets cross the cut between the parts, with one cut row in the rule
# file: refused
dict set gcg::rules wiring cut_rows {4}
gcg::gen::cell gcg_case_parts_rows {
    pins {A input B input Y output Z output}
    parts {
        first  {n {{w 0.65 chain {n A VGND B m}}} p {{w 1.00 chain {n A VPWR B m}}}}
        second {n {{w 0.65 chain {Y n VGND m Z}}} p {{w 1.00 chain {Y n VPWR m Z}}}}
    }
}
