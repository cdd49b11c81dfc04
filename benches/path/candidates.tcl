# Path study candidates

# Each candidate is a dict of device sizes in um. A slice or nor entry
# overrides the shared sizes of that cell. Load is {count width}, a stack of
# count minimum-length NMOS. Pull-up is {width length}. Feed names what
# drives the reduction's pre-drive: local NE_N inverters (ne) or the slice's
# ACRL node Z (z). Period_scale lengthens the event period of a candidate
# whose MATCH would not settle within the corner's.

namespace eval path {
    variable shared {
        inverter {n 0.30 p 0.30}
        output {n 0.60 p 0.60}
        control {n 2.00 p 2.00}
        slice {style pmos pulldown 0.95 predrive 0.60 load {1 0.30} pullup {0.50 0.13}
               header_pullup 1.00 header_predrive 1.20 clamp 0.15}
        nor {style pmos pulldown 1.50 predrive 0.60 load {1 0.30} pullup {2.00 0.13}
             header_pullup 3.00 header_predrive 1.20 clamp 0.60}
        feed ne
    }

    # Accepted point, gated, from the study of doc/path_study.md
    variable accepted pmos_load1_z_feed

    # Candidates of the study, in report order
    variable candidates {
        nmos_predrive {
            period_scale 4
            slice {style nmos pulldown 0.95 predrive 0.95 load {4 0.15} pullup {0.15 4.00}}
            nor {style nmos pulldown 1.50 predrive 0.95 load {4 0.15} pullup {0.15 4.00}}
        }
        pmos_load1 {}
        pmos_load2 {
            slice {load {2 0.30}}
            nor {load {2 0.30}}
        }
        pmos_load3 {
            slice {load {3 0.30}}
            nor {load {3 0.30}}
        }
        pmos_load1_small_pullup {
            slice {pullup {0.30 0.13}}
            nor {pullup {1.00 0.13} header_pullup 2.00}
        }
        pmos_load1_z_feed {
            feed z
        }
    }
}

# Sizes of one candidate
proc path::candidate {name} {
    variable shared
    variable candidates
    if {![dict exists $candidates $name]} {
        error "path: no candidate $name"
    }
    set sizes $shared
    dict for {key value} [dict get $candidates $name] {
        if {$key in {slice nor}} {
            dict set sizes $key [dict merge [dict get $sizes $key] $value]
        } else {
            dict set sizes $key $value
        }
    }
    return $sizes
}
