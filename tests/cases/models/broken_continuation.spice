* a continuation line with nothing before it
+ w = 1
.param a = 1
