# at12t cells and corners for characterisation

namespace eval char {
    # Conditions of each Liberty file, as the specification names them
    variable corners {
        tt_025C_1v80 {process tt vdd 1.8 temp 25}
        ss_100C_1v60 {process ss vdd 1.6 temp 100}
        ff_n40C_1v95 {process ff vdd 1.95 temp -40}
    }

    # Function and arcs of each cell, in the library's order. A physical
    # cell (tap or fill) has no logic, and only its leakage is measured. A
    # delay cell starts each trial with A high, so that every rise comes
    # after the given time of A low, as in the delay cell's own bench.
    variable cells {
        at12t_inv_1 {
            inputs A output Y function "!A" footprint at12t_inv
        }
        at12t_buf_2 {
            inputs A output X function "A" footprint at12t_buf
        }
        at12t_nand4_1 {
            inputs {A B C D} output Y function "!(A&B&C&D)" footprint at12t_nand4
        }
        at12t_tap {
            physical 1 footprint at12t_tap
        }
        at12t_fill_1 {
            physical 1 footprint at12t_fill
        }
        at12t_fill_2 {
            physical 1 footprint at12t_fill
        }
        at12t_dlyr_m {
            inputs A output Y function "A" footprint at12t_dlyr
            dont_use 1 start 1 hold_ns 20 tail_ns 12
            least_low {
                slews {0.01 0.1225 0.2823} load 0.00949
                widths {1.0 0.7 0.5 0.45 0.4 0.35 0.32 0.3 0.28 0.26 0.25 0.24 0.23 0.22
                    0.21 0.2 0.19 0.18 0.17 0.16 0.15 0.14 0.13 0.12 0.11 0.1 0.09 0.08}
            }
        }
    }
}
