# Turbo limit left tracking after one cycle

With only one-sign classes from reset, the gear left turbo at the TURBO limit and returned to turbo one cycle later. The one-sign run counter had counted the last turbo cycle as the first of the two one-sign cycles in tracking. The counter is now cleared in every turbo cycle, so the return to turbo needs two one-sign cycles in tracking.
