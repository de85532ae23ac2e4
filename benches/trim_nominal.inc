* HIPRIM trim codes of an untrimmed part
* CODE_NOMINAL (10) taps the replica string at the untrimmed offset in both
* ranges, so every bench that includes this judges the untrimmed macro.
.param trim_low=10 trim_high=10
