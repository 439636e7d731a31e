# Fill cell topology

namespace eval cells {}

# Define a fill cell, which has the three rails as ports and no devices
proc cells::define_fill {name} {
    namespace eval ::cells::$name {
        variable ports {
            VBN  in
            VCC  inout
            VEE  inout
        }

        # fill, so neither sized nor characterised
        variable kind fill
    }
    proc ::cells::${name}::devices {size} {
        return {}
    }
}
