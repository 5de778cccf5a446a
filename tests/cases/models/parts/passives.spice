* passives
.param passive_scale=1
