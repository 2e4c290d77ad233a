// Stop on SIGINT and SIGTERM

use std::sync::atomic::{AtomicI32, AtomicUsize, Ordering};

const SIGINT: i32 = 2;
const SIGTERM: i32 = 15;

/// The signal that asked codrift to stop, or 0.
static RECEIVED: AtomicI32 = AtomicI32::new(0);
/// Decks simulated and stored in the cache by this process.
static STORED: AtomicUsize = AtomicUsize::new(0);

extern "C" {
    fn signal(signum: i32, handler: extern "C" fn(i32)) -> usize;
}

extern "C" fn note(signum: i32) {
    RECEIVED.store(signum, Ordering::SeqCst);
}

/// Catch SIGINT and SIGTERM from here on. Workers stop taking decks and end
/// their ngspice processes once one arrives.
pub fn install() {
    // SAFETY: the handler only stores into an atomic, which is async-signal-safe
    unsafe {
        signal(SIGINT, note);
        signal(SIGTERM, note);
    }
}

/// The signal received so far, if any.
pub fn received() -> Option<i32> {
    match RECEIVED.load(Ordering::SeqCst) {
        0 => None,
        signum => Some(signum),
    }
}

/// Stop planning once a signal has arrived.
pub fn while_planning() -> anyhow::Result<()> {
    match received() {
        Some(signum) => anyhow::bail!("ended on {} while planning", name(signum)),
        None => Ok(()),
    }
}

pub fn name(signum: i32) -> &'static str {
    match signum {
        SIGINT => "SIGINT",
        SIGTERM => "SIGTERM",
        _ => "a signal",
    }
}

/// Count a deck whose result is in the cache.
pub fn stored() {
    STORED.fetch_add(1, Ordering::SeqCst);
}

/// What a stopped command tells its user.
pub fn stopped_message(signum: i32) -> String {
    format!(
        "stopped on {}: the ngspice processes were ended, and {} decks simulated by this command are in the cache; run the same command again to resume from the cache",
        name(signum),
        STORED.load(Ordering::SeqCst)
    )
}
