* -----------------------------------------------------------------------------
* package.spice    Bump and package models of the die supplies
* -----------------------------------------------------------------------------

* Supply entry
* One bump-and-package path a supply pin pair. The board side is node
* board (the bench's ideal regulator), the die side is die.
.subckt package_supply board die
rbump    board  mid   0.5
lbump    mid    die   100p
.ends package_supply
