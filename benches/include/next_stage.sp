* NEXT STAGE
* The post-amplifier's input, as the front end is specified into.
cloadp outp 0 150f
cloadn outn 0 150f
