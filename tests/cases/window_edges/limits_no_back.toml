[[spec]]
name = "window_guard_front"
figure = "window.guard_front_ps"
max = 200
unit = "ps"
