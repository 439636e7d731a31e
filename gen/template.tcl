# Cell template constants

namespace eval template {
    # site and row
    variable site       weft_cml
    variable pitch      0.48
    variable height     18.90

    # supply rails, Metal1 and Metal3 stacked, centred on the cell edges
    variable rail_width 2.40

    # bias rail on its own Metal2 track
    variable vbn_centre 2.64
    variable vbn_width  0.48

    # vertical Metal2 signal pins on the site grid
    variable pin_width  0.24
    variable pin_bottom 3.09
    variable pin_top    17.64

    # layout limits on rppd head contacts
    variable contact_size    0.16
    variable contact_space   0.18
    variable contact_enclose 0.07
    variable contact_max_ma  0.15

    # rppd body current and the narrowest rppd that matches its pair
    variable rppd_ma_per_um  1.2
    variable rppd_min_width  2.0

    # tallest tail finger between the bias rail and the pair
    variable tail_finger_max 2.5

    # output wiring of one leg (collector bar, Metal2 crossing, pin and load head), as Magic extracts it from cml_buf
    variable output_wire_ff  2.5

    # grid of the drawn geometry
    variable grid 0.005
}

# Return a width rounded up to the site pitch
proc template::snap_width {width} {
    variable pitch
    set sites [expr {int(ceil($width / $pitch - 1e-9))}]
    return [format %.2f [expr {$sites * $pitch}]]
}

# Return a length rounded to the drawing grid
proc template::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}
