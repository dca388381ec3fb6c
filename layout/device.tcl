# Device cell from the kit's generator

# Draw one generated device into its own cell and write it as NAME.gds in the current folder.
proc device {name type args} {
    load $name -silent
    box 0um 0um 0um 0um
    eval magic::gencell sky130::$type device $args
    select top cell
    expand
    gds write $name.gds
    puts "devices: wrote $name.gds"
}
