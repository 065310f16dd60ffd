* Empty model library for the characteriser tests, whose cells need no
* device models
.lib tt
.endl tt
