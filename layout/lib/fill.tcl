# Fill cells

# Draw a fill cell, which holds the shared rails and nothing else, and write its views
# The via stacks keep 0.72 um from the side edges, so cells of one and two sites have none,
# and their Metal1 and Metal3 rails join through the stacks of the cells beside them.
proc weft::fill {name width} {
    variable class
    begin $name $width
    set class "CORE SPACER"
    rails
    finish
}
