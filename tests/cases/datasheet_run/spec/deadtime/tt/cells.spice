* The cells of bench deadtime
* bridge
