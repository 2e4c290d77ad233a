# Liberty read check

foreach library $::env(DROPIN_LIBERTY) {
    read_liberty $library
}
puts "dropin: script done"
