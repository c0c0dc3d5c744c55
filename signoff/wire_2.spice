* Layout step: every local net carries twice the specified cwire.
.param wirescale=2
