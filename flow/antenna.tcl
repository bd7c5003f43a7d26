# repair with a margin while the design is still globally routed, to leave fewer diodes to the flow's own
# repair after detailed routing, which reruns pin access and detailed routing whenever it adds one
repair_antennas -iterations 5 -ratio_margin 50
check_placement -verbose
