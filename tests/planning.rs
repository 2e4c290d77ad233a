// A signal while planning: a test binary of its own, since the signal is the process's

#[test]
fn a_signal_stops_planning() {
    codrift::interrupt::install();
    assert!(codrift::interrupt::while_planning().is_ok());
    let status = std::process::Command::new("kill").args(["-TERM", &std::process::id().to_string()]).status().unwrap();
    assert!(status.success());
    let started = std::time::Instant::now();
    while codrift::interrupt::received().is_none() {
        assert!(started.elapsed() < std::time::Duration::from_secs(5), "SIGTERM did not arrive");
        std::thread::sleep(std::time::Duration::from_millis(5));
    }
    let error = codrift::interrupt::while_planning().unwrap_err().to_string();
    assert_eq!(error, "ended on SIGTERM while planning");
}
