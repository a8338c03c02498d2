# a buffer of two parts (an inverter each): n crosses the cut between them
# on its cut row, A and Y are pins of one part each; the parts are three
# columns apart
set c [gcg::gen::cell gcg_case_parts {
    pins {A input Y output}
    parts {
        first  {n {{w 0.65 chain {VGND A n}}} p {{w 1.00 chain {VPWR A n}}}}
        second {route negotiate n {{w 0.65 chain {VGND n Y}}} p {{w 1.00 chain {VPWR n Y}}}}
    }
}]
list [dict get $c sites] [dict get $c ports]
