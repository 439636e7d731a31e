# cml_fill_4 topology

namespace eval cells::cml_fill_4 {
    variable ports {
        VBN  in
        VCC  inout
        VEE  inout
    }

    # fill, so neither sized nor characterised
    variable kind fill
}

# Return the devices of cml_fill_4, which has none
proc cells::cml_fill_4::devices {size} {
    return {}
}
