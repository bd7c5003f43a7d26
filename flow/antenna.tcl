# repair with a margin while the design is still globally routed, because a diode found only after detailed
# routing makes the flow run pin access and detailed routing a second time
repair_antennas -iterations 5 -ratio_margin 50
check_placement -verbose
