# Mismatch study candidates

# Each candidate overrides the sizes of today's cells, the cells of commit
# c1113cf before this study. A key of a cell replaces that size alone.

namespace eval margin {
    variable today {
        acrl_xnor2_1 {inverter 0.60 pulldown {0.95 1} predrive 0.60 pullup {0.70 1}
                      load {1 0.30}}
        acrl_eq4_1 {inverter 0.30 pulldown {0.95 1} predrive 0.60 pullup {0.50 1}
                    load {1 0.40} output 0.60}
        acrl_nor8_1 {inverter 0.30 pulldown {0.75 2} predrive 0.60 pullup {0.50 4}
                     load {1 0.50}}
    }

    # Accepted point, drawn in cells/
    variable accepted stacked_wide

    # Candidates in report order
    # The first two follow the plan's order, wider pull-downs and then a
    # stacked load. The last two join them, and the last trades load width
    # for speed.
    variable candidates {
        today {}
        wide_pulldown {
            acrl_xnor2_1 {pulldown {0.95 2}}
            acrl_eq4_1 {pulldown {0.95 2}}
            acrl_nor8_1 {pulldown {0.75 4}}
        }
        stacked {
            acrl_xnor2_1 {load {2 0.30}}
            acrl_eq4_1 {load {2 0.40}}
            acrl_nor8_1 {load {2 0.50}}
        }
        stacked_wide {
            acrl_xnor2_1 {load {2 0.40} pullup {0.50 1}}
            acrl_eq4_1 {pulldown {0.95 2} load {2 0.60}}
            acrl_nor8_1 {load {2 0.60}}
        }
        stacked_wide_strong_load {
            acrl_xnor2_1 {load {2 0.50} pullup {0.50 1}}
            acrl_eq4_1 {pulldown {0.95 2} load {2 0.75}}
            acrl_nor8_1 {load {2 0.75}}
        }
    }
}

# Sizes of one candidate
proc margin::candidate {name} {
    variable today
    variable candidates
    if {![dict exists $candidates $name]} {
        error "margin: no candidate $name"
    }
    set sizes $today
    dict for {cell changes} [dict get $candidates $name] {
        dict set sizes $cell [dict merge [dict get $sizes $cell] $changes]
    }
    return $sizes
}
