* The cells of bench photodiode
* rx_core, extracted by Magic
* corefilter, extracted by Magic
* bias
