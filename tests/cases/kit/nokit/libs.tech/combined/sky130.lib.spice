* a model file of the made-up kit nokit with a typical section alone
.lib tt
.endl tt
