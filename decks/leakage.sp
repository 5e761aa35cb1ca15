* leakage_power of {count} states
* the default gmin of 1e-12 S across every junction passes more current at tt than the devices leak, and reset
* restores the deck's options, so gmin is set after each reset
let power = 0
{states}
