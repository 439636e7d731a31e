# cml_fill_8 topology

namespace eval cells::cml_fill_8 {
    variable ports {
        VBN  in
        VCC  inout
        VEE  inout
    }

    # fill, so neither sized nor characterised
    variable kind fill
}

# Return the devices of cml_fill_8, which has none
proc cells::cml_fill_8::devices {size} {
    return {}
}
