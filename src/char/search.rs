// ---------------------------------------------------------------------------
// search.rs: bisection for the least passing time
// ---------------------------------------------------------------------------

use crate::error::{Error, Result};

// Searches stop when the passing and failing times lie within 0.1 ps.
pub const RESOLUTION_S: f64 = 0.1e-12;

// A search for the least time at which a test passes, larger times being safer. It steps out from its seed,
// doubling the step until a failing and a passing time bracket the answer, and then halves the bracket. Each
// probe is one simulation, and a search that needs more than its limit fails by name.
#[derive(Debug, Clone)]
pub struct Search {
    name:       String,
    seed:       f64,
    step:       f64,
    floor:      Option<f64>,
    resolution: f64,
    limit:      usize,
    probes:     usize,
    failing:    Option<f64>,
    passing:    Option<f64>,
    pending:    Option<f64>,
}

impl Search {
    pub fn new(name: &str, seed: f64, step: f64, limit: usize) -> Result<Search> {
        if !(seed.is_finite() && step.is_finite() && step > 0.0 && limit > 0) {
            return Err(Error::new(format!("{}: a search needs a finite seed, a positive step and a limit (seed {:e}, step {:e}, limit {})", name, seed, step, limit)));
        }
        Ok(Search {
            name: name.to_string(),
            seed,
            step,
            floor: None,
            resolution: RESOLUTION_S,
            limit,
            probes: 0,
            failing: None,
            passing: None,
            pending: None,
        })
    }

    // No probe goes below the floor, and a test that passes there ends the search at the floor.
    pub fn with_floor(mut self, floor: f64) -> Search {
        self.floor = Some(floor);
        self.seed = self.seed.max(floor);
        self
    }

    #[cfg_attr(not(test), allow(dead_code))]
    pub fn probes(&self) -> usize {
        self.probes
    }

    pub fn done(&self) -> bool {
        match (self.failing, self.passing) {
            (Some(failing), Some(passing)) => passing - failing <= self.resolution,
            (None, Some(passing)) => self.floor == Some(passing),
            _ => false,
        }
    }

    // The least passing time found so far, which a test that has finished simulates again harmlessly
    pub fn best(&self) -> Option<f64> {
        self.passing
    }

    // The next time to simulate, or None once the search is done
    pub fn probe(&mut self) -> Result<Option<f64>> {
        if self.pending.is_some() {
            return Err(Error::new(format!("{}: a probe is asked for before the last one is recorded", self.name)));
        }
        if self.done() {
            return Ok(None);
        }
        if self.probes >= self.limit {
            return Err(self.failure());
        }
        let clamp = |time: f64| self.floor.map_or(time, |floor| time.max(floor));
        let time = match (self.failing, self.passing) {
            (None, None) => self.seed,
            (None, Some(passing)) => {
                let time = clamp(passing - self.step);
                self.step *= 2.0;
                time
            }
            (Some(failing), None) => {
                let time = failing + self.step;
                self.step *= 2.0;
                time
            }
            (Some(failing), Some(passing)) => 0.5 * (failing + passing),
        };
        self.probes += 1;
        self.pending = Some(time);
        Ok(Some(time))
    }

    pub fn record(&mut self, passed: bool) -> Result<()> {
        let time = self.pending.take().ok_or_else(|| Error::new(format!("{}: a result is recorded with no probe", self.name)))?;
        if passed {
            if self.failing.is_some_and(|failing| time <= failing) {
                return Err(Error::new(format!("{}: passes at {:.2} ps, at or below a failure at {:.2} ps", self.name, time / 1e-12, self.failing.unwrap_or(0.0) / 1e-12)));
            }
            self.passing = Some(self.passing.map_or(time, |known| known.min(time)));
        } else {
            if self.passing.is_some_and(|passing| time >= passing) {
                return Err(Error::new(format!("{}: fails at {:.2} ps, at or above a pass at {:.2} ps", self.name, time / 1e-12, self.passing.unwrap_or(0.0) / 1e-12)));
            }
            self.failing = Some(self.failing.map_or(time, |known| known.max(time)));
        }
        Ok(())
    }

    pub fn result(&self) -> Result<f64> {
        match self.passing {
            Some(passing) if self.done() => Ok(passing),
            _ => Err(self.failure()),
        }
    }

    fn failure(&self) -> Error {
        let ps = |time: Option<f64>| time.map_or("none".to_string(), |time| format!("{:.2} ps", time / 1e-12));
        let what = match (self.failing, self.passing) {
            (Some(_), Some(_)) => format!("does not converge to {:.2} ps", self.resolution / 1e-12),
            _ => "cannot bracket its answer".to_string(),
        };
        Error::new(format!(
            "{}: {} within {} simulations (seed {:.2} ps, greatest failing {}, least passing {})",
            self.name,
            what,
            self.limit,
            self.seed / 1e-12,
            ps(self.failing),
            ps(self.passing)
        ))
    }
}

// Advances searches together: each round asks every unfinished search for its probe and runs one simulation
// for all of them. A finished search offers its best time again, so that a shared waveform keeps its shape, and
// its result in that round is not recorded. Returns the number of simulations.
pub fn lockstep<F>(searches: &mut [Search], mut simulate: F) -> Result<usize>
where
    F: FnMut(&[f64]) -> Result<Vec<bool>>,
{
    let mut rounds = 0;
    loop {
        let mut times = Vec::new();
        let mut active = Vec::new();
        for search in searches.iter_mut() {
            match search.probe()? {
                Some(time) => {
                    times.push(time);
                    active.push(true);
                }
                None => {
                    times.push(search.best().ok_or_else(|| Error::new(format!("{}: done with no passing time", search.name)))?);
                    active.push(false);
                }
            }
        }
        if !active.iter().any(|known| *known) {
            return Ok(rounds);
        }
        let passed = simulate(&times)?;
        rounds += 1;
        if passed.len() != searches.len() {
            return Err(Error::new(format!("{} results for {} searches", passed.len(), searches.len())));
        }
        for ((search, active), passed) in searches.iter_mut().zip(active).zip(passed) {
            if active {
                search.record(passed)?;
            }
        }
    }
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const PS: f64 = 1e-12;

    fn run(search: &mut Search, test: impl Fn(f64) -> bool) -> Result<f64> {
        while let Some(time) = search.probe()? {
            search.record(test(time))?;
        }
        search.result()
    }

    #[test]
    fn brackets_upwards_and_stops_within_a_tenth_of_a_picosecond() {
        let threshold = 37.23 * PS;
        let mut search = Search::new("setup", 0.0, 4.0 * PS, 40).unwrap();
        let found = run(&mut search, |time| time >= threshold).unwrap();
        assert!(found >= threshold && found - threshold <= RESOLUTION_S, "{}", found / PS);
        // five probes to bracket 37 ps from 0 ps, nine to halve 32 ps to 0.1 ps
        assert_eq!(search.probes(), 14);
    }

    #[test]
    fn brackets_downwards_from_a_passing_seed() {
        let threshold = -61.7 * PS;
        let mut search = Search::new("hold", 10.0 * PS, 4.0 * PS, 40).unwrap();
        let found = run(&mut search, |time| time >= threshold).unwrap();
        assert!(found >= threshold && found - threshold <= RESOLUTION_S, "{}", found / PS);
    }

    #[test]
    fn a_close_seed_costs_few_probes() {
        let threshold = 120.04 * PS;
        let mut near = Search::new("near", 121.0 * PS, 2.0 * PS, 40).unwrap();
        let mut far = Search::new("far", 0.0, 2.0 * PS, 40).unwrap();
        run(&mut near, |time| time >= threshold).unwrap();
        run(&mut far, |time| time >= threshold).unwrap();
        assert!(near.probes() < far.probes(), "{} against {}", near.probes(), far.probes());
        assert!(near.probes() <= 7, "{}", near.probes());
    }

    #[test]
    fn stops_just_past_the_resolution_and_not_before() {
        // a bracket of 0.1 ps is done, one of 0.1001 ps is not
        let mut search = Search::new("edge", 0.0, 0.1 * PS, 40).unwrap();
        assert_eq!(search.probe().unwrap(), Some(0.0));
        search.record(false).unwrap();
        assert_eq!(search.probe().unwrap(), Some(0.1 * PS));
        search.record(true).unwrap();
        assert!(search.done());
        assert_eq!(search.probe().unwrap(), None);
        assert_eq!(search.result().unwrap(), 0.1 * PS);

        let mut wider = Search::new("edge", 0.0, 0.1001 * PS, 40).unwrap();
        wider.probe().unwrap();
        wider.record(false).unwrap();
        wider.probe().unwrap();
        wider.record(true).unwrap();
        assert!(!wider.done());
        assert!(wider.result().unwrap_err().message.contains("edge: does not converge to 0.10 ps"));
    }

    #[test]
    fn the_floor_ends_a_search_that_passes_there() {
        let mut search = Search::new("pulse", 200.0 * PS, 50.0 * PS, 40).unwrap().with_floor(166.7 * PS);
        let found = run(&mut search, |_| true).unwrap();
        assert_eq!(found, 166.7 * PS);
        assert_eq!(search.probes(), 2);

        let mut below = Search::new("pulse", 100.0 * PS, 50.0 * PS, 40).unwrap().with_floor(166.7 * PS);
        assert_eq!(below.probe().unwrap(), Some(166.7 * PS));
    }

    #[test]
    fn the_count_bound_fails_by_name() {
        let threshold = 37.23 * PS;
        let mut search = Search::new("setup_rising D rise", 0.0, 4.0 * PS, 6).unwrap();
        let error = run(&mut search, |time| time >= threshold).unwrap_err();
        assert!(error.message.starts_with("setup_rising D rise: does not converge to 0.10 ps within 6 simulations"), "{}", error);
        assert_eq!(search.probes(), 6);
    }

    #[test]
    fn a_test_that_never_fails_or_never_passes_cannot_bracket() {
        for (name, outcome) in [("always", true), ("never", false)] {
            let mut search = Search::new(name, 0.0, 1.0 * PS, 30).unwrap();
            let error = run(&mut search, |_| outcome).unwrap_err();
            assert!(error.message.starts_with(&format!("{}: cannot bracket its answer within 30 simulations", name)), "{}", error);
        }
    }

    // A response with a passing island below a failing gap: the search from above finds the upper edge of the
    // gap, and from inside the island finds the island's lower edge. Either is a passing time 0.1 ps above a
    // failing one.
    #[test]
    fn a_non_monotone_response_ends_on_an_edge() {
        let response = |time: f64| (10.0 * PS..=20.0 * PS).contains(&time) || time >= 50.0 * PS;
        let mut above = Search::new("above", 60.0 * PS, 4.0 * PS, 40).unwrap();
        let found = run(&mut above, response).unwrap();
        assert!(found >= 50.0 * PS && found - 50.0 * PS <= RESOLUTION_S, "{}", found / PS);

        let mut inside = Search::new("inside", 15.0 * PS, 1.0 * PS, 40).unwrap();
        let found = run(&mut inside, response).unwrap();
        assert!(found >= 10.0 * PS && found - 10.0 * PS <= RESOLUTION_S, "{}", found / PS);

        // a response that flips at every probe is caught when a pass falls below a failure
        let mut flipping = Search::new("flipping", 0.0, 1.0 * PS, 40).unwrap();
        flipping.probe().unwrap();
        flipping.record(false).unwrap();
        flipping.probe().unwrap();
        flipping.record(true).unwrap();
        let time = flipping.probe().unwrap().unwrap();
        assert!(time > 0.0 && time < 1.0 * PS);
        flipping.record(true).unwrap();
        flipping.pending = Some(-1.0 * PS);
        assert!(flipping.record(true).unwrap_err().message.contains("flipping: passes at -1.00 ps, at or below a failure at 0.00 ps"));
    }

    #[test]
    fn refuses_a_bad_start_and_out_of_order_calls() {
        assert!(Search::new("bad", f64::NAN, PS, 10).is_err());
        assert!(Search::new("bad", 0.0, 0.0, 10).is_err());
        assert!(Search::new("bad", 0.0, -PS, 10).is_err());
        assert!(Search::new("bad", 0.0, PS, 0).is_err());
        let mut search = Search::new("order", 0.0, PS, 10).unwrap();
        assert!(search.record(true).unwrap_err().message.contains("no probe"));
        search.probe().unwrap();
        assert!(search.probe().unwrap_err().message.contains("before the last one is recorded"));
    }

    #[test]
    fn lockstep_shares_simulations_and_keeps_finished_searches_steady() {
        let thresholds = [37.23 * PS, -12.5 * PS];
        let mut searches = [Search::new("rise", 0.0, 4.0 * PS, 40).unwrap(), Search::new("fall", 0.0, 4.0 * PS, 40).unwrap()];
        let mut seen: Vec<Vec<f64>> = Vec::new();
        let rounds = lockstep(&mut searches, |times| {
            seen.push(times.to_vec());
            Ok(times.iter().zip(thresholds).map(|(time, threshold)| *time >= threshold).collect())
        })
        .unwrap();
        let probes: Vec<usize> = searches.iter().map(Search::probes).collect();
        assert_eq!(rounds, *probes.iter().max().unwrap());
        assert_eq!(seen.len(), rounds);
        for (search, threshold) in searches.iter().zip(thresholds) {
            let found = search.result().unwrap();
            assert!(found >= threshold && found - threshold <= RESOLUTION_S);
        }
        // the search that finished first is offered at its answer in the later rounds
        let early = if probes[0] < probes[1] { 0 } else { 1 };
        let answer = searches[early].result().unwrap();
        assert!(seen[probes[early]..].iter().all(|times| times[early] == answer));

        let mut failing = [Search::new("rise", 0.0, 4.0 * PS, 5).unwrap()];
        assert!(lockstep(&mut failing, |times| Ok(vec![times[0] > 1.0])).unwrap_err().message.contains("rise: cannot bracket"));
        let mut short = [Search::new("rise", 0.0, 4.0 * PS, 5).unwrap()];
        assert!(lockstep(&mut short, |_| Ok(Vec::new())).unwrap_err().message.contains("0 results for 1 searches"));
    }
}
