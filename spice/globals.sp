* Wire load scale, 1 for the estimated loads and 2 for the doubled study
.param wirescale=1
