* the open-loop OTA of ota_open_loop.spice driven from 1 kohm
* intoc: --input vs --output out --source-resistance 1k
.include ota_open_loop.spice
