* The cells of bench photodiode
* rx_core
* corefilter
* bias
