# No devices
cell sizes_case
bias {
    ibp 2.5e-6
}
