# cml_fill_1 topology

namespace eval cells::cml_fill_1 {
    variable ports {
        VBN  in
        VCC  inout
        VEE  inout
    }

    # fill, so neither sized nor characterised
    variable kind fill
}

# Return the devices of cml_fill_1, which has none
proc cells::cml_fill_1::devices {size} {
    return {}
}
