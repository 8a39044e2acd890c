# One access point a pin is enough at 35 % utilisation, and it cuts the pin access to under a third
# of its CPU time and detailed routing to about half. Global routing's own pin_access and the
# detailed router keep this setting.
pin_access -min_access_points 1
