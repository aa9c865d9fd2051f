# -----------------------------------------------------------------------------
# fill_device.toml  spacer recipe for a schematic that holds a device
# -----------------------------------------------------------------------------
[cell]
name  = "fill_device"
class = "spacer"
sites = 2
