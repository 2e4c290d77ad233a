// Limits of the counts on the command line

use anyhow::{bail, Result};

/// Samples of `codrift mc` and `codrift chain`: at least 2 for a sigma, at most
/// 1000, five times the specification's 200; every sample's deck is planned
/// before the first one runs.
pub const SAMPLES: (u64, u64) = (2, 1000);
/// Base seed. ngspice takes a seed up to 2^31 - 1 and skips a larger one with
/// a warning, which leaves the draw unseeded, so the last sample's seed,
/// base × 100000 + 1000, must stay within it.
pub const SEED: (u64, u64) = (0, 21474);
/// Stages of one chain, and depths of one `codrift chain`.
pub const DEPTH: (u64, u64) = (1, 64);
pub const DEPTHS: (u64, u64) = (1, 16);
/// ngspice processes at once.
pub const JOBS: (u64, u64) = (1, 256);
/// Refinement passes of `codrift run`.
pub const REFINE_PASSES: (u64, u64) = (0, 10);

/// ngspice's largest seed.
pub const NGSPICE_SEED: u64 = (1 << 31) - 1;

/// `value` of `what` within `limit`, or why not.
pub fn within(what: &str, value: u64, limit: (u64, u64)) -> Result<u64> {
    let (least, most) = limit;
    if value < least {
        bail!("{what} {value} is below the limit of {least}");
    }
    if value > most {
        bail!("{what} {value} is past the limit of {most}");
    }
    Ok(value)
}

/// Parse a count and hold it within `limit`.
pub fn parse(what: &str, text: &str, limit: (u64, u64)) -> std::result::Result<u64, String> {
    let value: u64 = text.trim().parse().map_err(|e| format!("{what} `{text}` is not a count: {e}"))?;
    within(what, value, limit).map_err(|e| e.to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn each_limit_holds_its_ends_and_refuses_one_past() {
        for (what, limit) in [("samples", SAMPLES), ("seed", SEED), ("depth", DEPTH), ("depths", DEPTHS), ("jobs", JOBS), ("refine passes", REFINE_PASSES)] {
            assert_eq!(within(what, limit.0, limit).unwrap(), limit.0);
            assert_eq!(within(what, limit.1, limit).unwrap(), limit.1);
            let past = within(what, limit.1 + 1, limit).unwrap_err().to_string();
            assert!(past.contains(&format!("past the limit of {}", limit.1)), "{past}");
            if limit.0 > 0 {
                assert!(within(what, limit.0 - 1, limit).unwrap_err().to_string().contains("below the limit"));
            }
        }
    }

    #[test]
    fn the_last_seed_of_the_largest_base_fits_ngspice() {
        let last = crate::mc::sample_seed(SEED.1, SAMPLES.1 as usize);
        assert!(last <= NGSPICE_SEED, "{last}");
        assert!(crate::mc::sample_seed(SEED.1 + 1, 1) > NGSPICE_SEED);
        // more samples than the stride would reach the next base's seeds
        assert!(SAMPLES.1 < crate::mc::SEED_STRIDE);
    }

    #[test]
    fn garbled_counts_fail() {
        for text in ["", "-1", "1e3", "ten", "100000000000000000000000"] {
            assert!(parse("samples", text, SAMPLES).is_err(), "{text}");
        }
        assert_eq!(parse("samples", " 200 ", SAMPLES), Ok(200));
    }
}
