* devices
.param device_scale=1
