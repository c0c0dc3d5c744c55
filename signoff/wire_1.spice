* Wire loads as the specification gives them: every local net carries cwire.
.param wirescale=1
