* a kit library to place under a PDK_ROOT that holds no spinit
.lib tt
.param stand_in = 1
.endl tt
