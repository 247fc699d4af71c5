// ---------------------------------------------------------------------------
// sequential.rs: flip-flop pages beside the kit's flip-flop
// ---------------------------------------------------------------------------

use super::{corner_intro, ff, fj, kit_heading, ps, pw, table, KitLiberty, Page, POINTS};
use crate::char::bench::{self, Dut, SLEW_HIGH, SLEW_LOW, SUPPLIES};
use crate::char::flop::{self, Capture, CapturePoint, Flop, Reference, StateLeakage, Wave};
use crate::char::function;
use crate::char::liberty::{self, Group, Table};
use crate::char::ngspice::Session;
use crate::error::{Error, Result};
use crate::netlist;
use std::fmt::Write;

// Setup, hold and pulse width at the middle point, with data and clock at the same slew
pub const CONSTRAINT_POINT: (f64, f64) = POINTS[1];
// Clock energy at the least load of the grid and at the middle point, both at the middle point's slew
pub const LIGHT_LOAD_F:     f64 = 0.5e-15;
pub const ENERGY_POINTS:    [(f64, f64); 2] = [(POINTS[1].0, LIGHT_LOAD_F), POINTS[1]];

// The constraints in the order of FlopFigures: timing type and whether data rises
pub const CONSTRAINTS: [(&str, bool); 4] = [("setup_rising", true), ("setup_rising", false), ("hold_rising", true), ("hold_rising", false)];

// ---------------------------------------------------------------------------
// Figures
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct ClockToOutput {
    pub rise_delay:      f64,
    pub fall_delay:      f64,
    pub rise_transition: f64,
    pub fall_transition: f64,
}

// Energy of one clock cycle less leakage: with data and output steady low and high, and with data toggling. The
// clock's charge on its rising edge is what its driver draws from its own supply.
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct CycleEnergy {
    pub steady:       [f64; 2],
    pub toggling:     f64,
    pub clock_charge: f64,
}

// One cell at one corner. Constraints are setup of data rising and falling, then hold of data rising and
// falling; pulse widths are the clock high and low, no less than the narrowest pulse that the bench draws;
// charges are of the rising and the falling input.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct FlopFigures {
    pub clock_to_output: Vec<ClockToOutput>,
    pub constraints:     [f64; 4],
    pub pulse:           [f64; 2],
    pub pulse_floor:     f64,
    pub data_charge:     [f64; 2],
    pub clock_charge:    [f64; 2],
    pub energy:          Vec<CycleEnergy>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct FlopMeasured {
    pub clock:  String,
    pub data:   String,
    pub output: String,
    pub cells:  [FlopFigures; 2],
}

// ---------------------------------------------------------------------------
// Measurement: each cell of the session in turn
// ---------------------------------------------------------------------------

// A constraint search starts from zero and a pulse search from the clock ramp and 100 ps, with steps of 20 ps.
const FIRST_STEP_S:    f64 = 20e-12;
const FIRST_PULSE_S:   f64 = 100e-12;
// The toggling cycles: the first edge, the settling time in each half period and the step limit
const FIRST_EDGE_S:    f64 = 100e-12;
const SETTLE_S:        f64 = 600e-12;
const SETTLE_PER_F:    f64 = 30e-12 / 1e-15;
const WINDOW_TRIES:    usize = 4;
const MAX_STEP_S:      f64 = 50e-12;

fn ramp(slew: f64) -> f64 {
    slew / (SLEW_HIGH - SLEW_LOW)
}

fn captured(found: flop::Captured, dut: &Dut, slew: f64, load: f64) -> Result<(CapturePoint, usize)> {
    match found.capture {
        Capture::Works(point) => Ok((point, found.transients)),
        Capture::Fails(reason) => Err(Error::new(format!("{} does not capture at clock slew {} ps and load {} fF: {}", dut.name, ps(slew), ff(load), reason))),
    }
}

// Energy of one clock cycle with data toggling: the data changes in the middle of every low phase, the output
// rises in one cycle and falls in the next, and the energy of both cycles less leakage is halved. The load's
// charge is drawn from the supplies like any other.
pub fn toggling_energy(session: &mut Session, dut: &Dut, flop: &Flop, slew: f64, load: f64, leakage: &StateLeakage, vdd: f64) -> Result<(f64, usize)> {
    session.run(&format!("alter {} = {:e}", dut.load(&flop.output), load))?;
    let edge = ramp(slew);
    let output = dut.net(&flop.output);
    let plan = [false, true, false, true];
    let mut settle = SETTLE_S + SETTLE_PER_F * load;
    for tries in 1..=WINDOW_TRIES {
        let half = 2.0 * edge + settle;
        let rise_at = |cycle: usize| FIRST_EDGE_S + 0.5 * edge + cycle as f64 * 2.0 * half;
        let data_at = |cycle: usize| rise_at(cycle) - 0.5 * half;
        let mut clock_wave = Wave::new(&flop.clock, false);
        let mut data_wave = Wave::new(&flop.data, false);
        for (cycle, value) in plan.iter().enumerate() {
            if cycle > 0 {
                data_wave.set(*value, data_at(cycle), edge)?;
            }
            clock_wave.set(true, rise_at(cycle), edge)?;
            clock_wave.set(false, rise_at(cycle) + half, edge)?;
        }
        let stop = rise_at(plan.len()) - 0.5 * edge;
        for (pin, wave) in [(&flop.clock, &clock_wave), (&flop.data, &data_wave)] {
            session.run(&format!("alter @{}[pwl] = {}", dut.source(pin), wave.pwl(stop, vdd)))?;
        }
        session.run(&format!("tran {:e} {:e} 0 {:e}", MAX_STEP_S, stop, MAX_STEP_S))?;

        // The output at the end of each high and low phase
        let mut settled = true;
        for (cycle, value) in plan.iter().enumerate() {
            for at in [rise_at(cycle) + half - 0.5 * edge, data_at(cycle + 1) - 0.5 * edge] {
                let level = session.measure(&format!("meas tran level find v({}) at={:e}", output, at))?;
                if (level > 0.5 * vdd) != *value {
                    return Err(Error::new(format!(
                        "{}: output {} is at {:.3} V at {} ps with {} toggling, where the clock edge at {} ps stores {}",
                        dut.name,
                        flop.output,
                        level,
                        ps(at),
                        flop.data,
                        ps(rise_at(cycle)),
                        *value as u8
                    )));
                }
                settled &= bench::settled(level, *value, vdd);
            }
        }
        if !settled {
            settle *= 2.0;
            continue;
        }

        // Two cycles from the second rising edge, less the leakage of each state they pass through
        let (start, end) = (rise_at(1) - 0.5 * edge, rise_at(3) - 0.5 * edge);
        let mut energy = 0.0;
        for (port, high) in SUPPLIES {
            if high && dut.ports.iter().any(|known| known == port) {
                energy += -vdd * session.measure(&format!("meas tran charge integ i({}) from={:e} to={:e}", dut.source(port), start, end))?;
            }
        }
        for cycle in 1..3 {
            let stored = plan[cycle];
            let next = plan[cycle + 1];
            let (high_start, low_start) = (rise_at(cycle) - 0.5 * edge, rise_at(cycle) + half - 0.5 * edge);
            let (data_edge, cycle_end) = (data_at(cycle + 1), rise_at(cycle + 1) - 0.5 * edge);
            energy -= leakage.of(stored, true, stored) * (low_start - high_start);
            energy -= leakage.of(stored, false, stored) * (data_edge - low_start);
            energy -= leakage.of(next, false, stored) * (cycle_end - data_edge);
        }
        return Ok((0.5 * energy, tries));
    }
    Err(Error::new(format!("{}: output {} does not settle with {} toggling at slew {} ps and load {} fF", dut.name, flop.output, flop.data, ps(slew), ff(load))))
}

// Every figure of one flip-flop, and its leakage in the states of clock, data and output
pub fn measure_cell(session: &mut Session, dut: &Dut, flop: &Flop, vdd: f64) -> Result<(FlopFigures, StateLeakage, usize)> {
    let mut figures = FlopFigures::default();
    let (leakage, mut transients) = flop::leakages(session, dut, flop, LIGHT_LOAD_F, vdd)?;

    // Clock to output and the quiet cycles at the points, then at the light load
    let mut points = Vec::new();
    for (slew, load) in POINTS.iter().chain([&ENERGY_POINTS[0]]) {
        let (point, count) = captured(flop::capture(session, dut, flop, *slew, *load, true, &leakage, vdd)?, dut, *slew, *load)?;
        transients += count;
        points.push(((*slew, *load), point));
    }
    let at = |wanted: (f64, f64)| points.iter().find(|(known, _)| *known == wanted).map(|(_, point)| *point).expect("the point was captured");
    for (slew, load) in POINTS {
        let point = at((slew, load));
        figures.clock_to_output.push(ClockToOutput { rise_delay: point.rise.delay, fall_delay: point.fall.delay, rise_transition: point.rise.transition, fall_transition: point.fall.transition });
    }
    for (slew, load) in ENERGY_POINTS {
        let quiet = at((slew, load)).quiet.ok_or_else(|| Error::new(format!("{}: no quiet clock cycles at clock slew {} ps and load {} fF", dut.name, ps(slew), ff(load))))?;
        let (toggling, count) = toggling_energy(session, dut, flop, slew, load, &leakage, vdd)?;
        transients += count;
        figures.energy.push(CycleEnergy { steady: [quiet.low[0] + quiet.low[1], quiet.high[0] + quiet.high[1]], toggling, clock_charge: quiet.rise_charge });
    }

    // Pin charges, setup, hold and pulse widths at the constraint point
    let (slew, load) = CONSTRAINT_POINT;
    let point = at(CONSTRAINT_POINT);
    let quiet = point.quiet.ok_or_else(|| Error::new(format!("{}: no quiet clock cycles at the constraint point", dut.name)))?;
    figures.clock_charge = [quiet.rise_charge, quiet.fall_charge];
    let (edges, count) = flop::data_edges(session, dut, flop, slew, load, &leakage, vdd)?;
    transients += count;
    figures.data_charge = [edges.rise_charge, edges.fall_charge];
    let reference = Reference { rise: point.rise.delay, fall: point.fall.delay };
    let found = flop::constraints(session, dut, flop, slew, slew, load, &[0.0; 4], FIRST_STEP_S, &reference, vdd)?;
    transients += found.transients;
    figures.constraints = found.values;
    let pulses = flop::pulse_widths(session, dut, flop, slew, load, &[ramp(slew) + FIRST_PULSE_S; 4], FIRST_STEP_S, vdd)?;
    transients += pulses.transients;
    figures.pulse = [pulses.high, pulses.low];
    figures.pulse_floor = ramp(slew) + flop::PLATEAU_S;
    Ok((figures, leakage, transients))
}

// Both cells, the first the library's and the second the kit's, with their leakage listed by state
pub fn measure(session: &mut Session, cell: &netlist::Cell, duts: &[Dut; 2], vdd: f64) -> Result<(FlopMeasured, Vec<(Vec<(String, bool)>, [f64; 2])>, usize)> {
    let flop = Flop::of(cell)?;
    let (ours, our_leakage, our_count) = measure_cell(session, &duts[0], &flop, vdd)?;
    let (kit, kit_leakage, kit_count) = measure_cell(session, &duts[1], &flop, vdd)?;
    let mut leakage = Vec::new();
    for (data, clock, output) in flop::states() {
        let state = vec![(flop.clock.clone(), clock), (flop.data.clone(), data), (flop.output.clone(), output)];
        leakage.push((state, [our_leakage.of(data, clock, output), kit_leakage.of(data, clock, output)]));
    }
    let measured = FlopMeasured { clock: flop.clock.clone(), data: flop.data.clone(), output: flop.output.clone(), cells: [ours, kit] };
    Ok((measured, leakage, our_count + kit_count))
}

// ---------------------------------------------------------------------------
// Worst leakage and ratios
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct LeakageSummary {
    pub worst: [(String, f64); 2],
    pub ratio: (String, f64),
}

// The state of highest leakage of each cell, and the state in which the first cell leaks most against the
// second. The first state wins a tie.
pub fn leakage_summary(leakage: &[(Vec<(String, bool)>, [f64; 2])], names: [&str; 2]) -> Result<LeakageSummary> {
    if leakage.is_empty() {
        return Err(Error::new(format!("{} and {}: no leakage state to compare", names[0], names[1])));
    }
    let mut worst: [Option<(String, f64)>; 2] = [None, None];
    let mut ratio: Option<(String, f64)> = None;
    for (state, powers) in leakage {
        let label = function::minterm(state);
        for (slot, power) in powers.iter().enumerate() {
            if !power.is_finite() {
                return Err(Error::new(format!("{}: leakage {:e} W in state {} is not a number", names[slot], power, label)));
            }
            if worst[slot].as_ref().is_none_or(|(_, known)| *power > *known) {
                worst[slot] = Some((label.clone(), *power));
            }
        }
        if powers[1] <= 0.0 {
            return Err(Error::new(format!("{} leaks {:e} W in state {}, so no ratio can be formed", names[1], powers[1], label)));
        }
        let value = powers[0] / powers[1];
        if ratio.as_ref().is_none_or(|(_, known)| value > *known) {
            ratio = Some((label, value));
        }
    }
    let [Some(first), Some(second)] = worst else { unreachable!("a state was read") };
    Ok(LeakageSummary { worst: [first, second], ratio: ratio.expect("a state was read") })
}

// Energy of the first cell over the second's
pub fn energy_ratio(ours: f64, kit: f64, what: &str) -> Result<f64> {
    if !(kit > 0.0 && ours.is_finite()) {
        return Err(Error::new(format!("{}: no ratio of {:e} J over {:e} J", what, ours, kit)));
    }
    Ok(ours / kit)
}

// ---------------------------------------------------------------------------
// The kit's Liberty values
// ---------------------------------------------------------------------------

impl KitLiberty {
    fn pin(&self, cell: &str, pin: &str) -> Result<&Group> {
        self.cell(cell)?.child("pin", pin).ok_or_else(|| Error::new(format!("{}: {} has no pin {}", self.path.display(), cell, pin)))
    }

    // The one timing group of a pin with the related pin and timing type
    fn timing_group(&self, cell: &str, pin: &str, related: &str, timing_type: &str) -> Result<&Group> {
        let found: Vec<&Group> = self
            .pin(cell, pin)?
            .children("timing")
            .filter(|group| group.attribute("related_pin") == Some(related) && group.attribute("timing_type") == Some(timing_type))
            .collect();
        match found.as_slice() {
            [one] => Ok(one),
            _ => Err(Error::new(format!("{}: {} pin {} has {} {} groups from {} where one is read", self.path.display(), cell, pin, found.len(), timing_type, related))),
        }
    }

    // A table of one or two variables, looked up at the value given for each variable that its template names
    fn lookup(&self, holder: &Group, kind: &str, at: &[(&str, f64)], unit: f64) -> Result<f64> {
        let group = holder.children(kind).next().ok_or_else(|| Error::at(&self.path, holder.line, format!("no {}", kind)))?;
        let fail = |what: String| Error::at(&self.path, group.line, format!("{} table: {}", kind, what));
        let table = liberty::indexed(&self.library, group, &self.path, &self.units, unit)?;
        let mut values_at = Vec::new();
        for variable in &table.variables {
            let value = at.iter().find(|(name, _)| name == variable).map(|(_, value)| *value);
            values_at.push(value.ok_or_else(|| fail(format!("variable '{}' is not read here", variable)))?);
        }
        let found = match (table.indexes.as_slice(), values_at.as_slice()) {
            ([index], [value]) => {
                let values = table.values[0].iter().map(|value| vec![*value]).collect();
                Table { slews: index.clone(), loads: vec![0.0], values }.lookup(*value, 0.0)?
            }
            ([first, second], [first_value, second_value]) => Table { slews: first.clone(), loads: second.clone(), values: table.values.clone() }.lookup(*first_value, *second_value)?,
            _ => return Err(fail(format!("{} variables", table.variables.len()))),
        };
        if !found.is_finite() {
            return Err(fail(format!("{} at {:?} is not a number", kind, values_at)));
        }
        Ok(found)
    }

    // setup_rising or hold_rising of a data pin, rise_constraint for data rising and fall_constraint for falling
    pub fn constraint(&self, cell: &str, pin: &str, clock: &str, timing_type: &str, data_rises: bool, data_slew: f64, clock_slew: f64) -> Result<f64> {
        let group = self.timing_group(cell, pin, clock, timing_type)?;
        let kind = if data_rises { "rise_constraint" } else { "fall_constraint" };
        self.lookup(group, kind, &[("constrained_pin_transition", data_slew), ("related_pin_transition", clock_slew)], self.units.time)
    }

    // min_pulse_width of a clock pin: rise_constraint for the high pulse, fall_constraint for the low
    pub fn pulse_width(&self, cell: &str, pin: &str, high: bool, slew: f64) -> Result<f64> {
        let group = self.timing_group(cell, pin, pin, "min_pulse_width")?;
        let kind = if high { "rise_constraint" } else { "fall_constraint" };
        self.lookup(group, kind, &[("related_pin_transition", slew)], self.units.time)
    }

    // rise_power plus fall_power of an input's one internal_power group
    pub fn input_energy(&self, cell: &str, pin: &str, slew: f64) -> Result<f64> {
        let groups: Vec<&Group> = self.pin(cell, pin)?.children("internal_power").collect();
        let [group] = groups.as_slice() else {
            return Err(Error::new(format!("{}: {} pin {} has {} internal_power groups where one is read", self.path.display(), cell, pin, groups.len())));
        };
        let mut energy = 0.0;
        for kind in ["rise_power", "fall_power"] {
            energy += self.lookup(group, kind, &[("input_transition_time", slew)], self.units.energy)?;
        }
        Ok(energy)
    }
}

// The kit's energy per cycle as a power tool adds it up: the clock's rise and fall, and with data toggling half
// of the output's rise and fall, half of the data's and half of the load's C V^2
pub fn kit_cycle_energy(lib: &KitLiberty, kit: &str, flop: &FlopMeasured, slew: f64, load: f64, vdd: f64, toggling: bool) -> Result<f64> {
    let mut energy = lib.input_energy(kit, &flop.clock, slew)?;
    if toggling {
        energy += 0.5 * lib.energy(kit, &flop.output, &flop.clock, slew, load)?;
        energy += 0.5 * lib.input_energy(kit, &flop.data, slew)?;
        energy += 0.5 * load * vdd * vdd;
    }
    Ok(energy)
}

// ---------------------------------------------------------------------------
// Page
// ---------------------------------------------------------------------------

// Two significant digits, and at least two places
fn ratio_text(value: f64) -> String {
    if value == 0.0 || !value.is_finite() {
        return format!("{:.2}", value);
    }
    let places = (1 - value.abs().log10().floor() as i32).clamp(2, 6) as usize;
    format!("{:.*}", places, value)
}

pub fn write_figures(page: &Page, text: &mut String) -> Result<()> {
    let cell = page.cell;
    let short = cell.name.trim_start_matches(crate::netlist::CELL_PREFIX);
    let names = [cell.name.as_str(), page.kit];

    let _ = writeln!(text, "## 3. Simulated figures");
    let _ = writeln!(text);
    let _ = writeln!(
        text,
        "Both cells are simulated in one ngspice session per corner with {}, on the netlists that `signoff extract` writes. \
         CLK and D are driven by straight ramps, delay is taken at 50 % of the supply and slew from 20 to 80 %, and each clock edge is placed by its 50 % time. \
         The third column interpolates the kit's own Liberty at the same slews and loads, where the kit ships a file for that process and supply.",
        page.models
    );
    let _ = writeln!(text);

    for (index, measured) in page.measured.iter().enumerate() {
        let section = index + 1;
        let corner = &measured.corner;
        let flop = measured.flop.as_ref().ok_or_else(|| Error::new(format!("{}: corner {} has no flip-flop figures", cell.name, corner.name)))?;
        let [ours, theirs] = &flop.cells;
        for figures in &flop.cells {
            if figures.clock_to_output.len() != POINTS.len() || figures.energy.len() != ENERGY_POINTS.len() {
                return Err(Error::new(format!(
                    "{}: corner {} has {} clock-to-output points and {} energy points, where the page has {} and {}",
                    cell.name,
                    corner.name,
                    figures.clock_to_output.len(),
                    figures.energy.len(),
                    POINTS.len(),
                    ENERGY_POINTS.len()
                )));
            }
        }
        let kit_lib = page.kit_lib.filter(|_| corner.process == "tt");
        let heading = kit_heading(page, kit_lib);
        let kit_value = |value: &dyn Fn(&KitLiberty) -> Result<f64>, format: fn(f64) -> String| -> Result<String> {
            match kit_lib {
                Some(lib) => value(lib).map(format),
                None => Ok(String::new()),
            }
        };
        corner_intro(text, page, measured, &format!("3.{}", section), kit_lib);
        let (slew, load) = CONSTRAINT_POINT;

        // Pin capacitance
        let _ = writeln!(
            text,
            "Table 3.{}.1 gives the input capacitance as charge over swing, in fF. The charge of {} is taken while {} is low, at a slew of {} ps. \
             The charge of {} is taken over clock cycles that leave {} unchanged, at a slew of {} ps and a load of {} fF.",
            section,
            flop.data,
            flop.clock,
            ps(slew),
            flop.clock,
            flop.output,
            ps(slew),
            ff(load)
        );
        let _ = writeln!(text);
        let mut rows = Vec::new();
        for (pin, charges) in [(&flop.data, [ours.data_charge, theirs.data_charge]), (&flop.clock, [ours.clock_charge, theirs.clock_charge])] {
            for (slot, (edge, key)) in [("rise", "rise_capacitance"), ("fall", "fall_capacitance")].into_iter().enumerate() {
                rows.push(vec![
                    format!("{} {}", pin, edge),
                    ff(charges[0][slot] / corner.vdd),
                    ff(charges[1][slot] / corner.vdd),
                    kit_value(&|lib| lib.capacitance(page.kit, pin, key), ff)?,
                ]);
            }
        }
        table(text, &["pin", short, page.kit, &heading], &rows);

        // Setup and hold
        let _ = writeln!(
            text,
            "Table 3.{}.2 gives setup and hold of {} on the rising edge of {}, in ps, at a data and clock slew of {} ps and a load of {} fF. \
             Setup is the least time from the {} edge to the {} edge, and hold the least time from the {} edge to the {} edge, at which {} takes the right value \
             with a clock-to-output delay no more than 10 % above its value at a long setup. Each is found by bisection to 0.1 ps.",
            section,
            flop.data,
            flop.clock,
            ps(slew),
            ff(load),
            flop.data,
            flop.clock,
            flop.clock,
            flop.data,
            flop.output
        );
        let _ = writeln!(text);
        let mut rows = Vec::new();
        for (slot, (timing_type, data_rises)) in CONSTRAINTS.into_iter().enumerate() {
            let kind = if timing_type == "setup_rising" { "setup" } else { "hold" };
            rows.push(vec![
                format!("{}, {} {}", kind, flop.data, if data_rises { "rising" } else { "falling" }),
                ps(ours.constraints[slot]),
                ps(theirs.constraints[slot]),
                kit_value(&|lib| lib.constraint(page.kit, &flop.data, &flop.clock, timing_type, data_rises, slew, slew), ps)?,
            ]);
        }
        table(text, &["constraint", short, page.kit, &heading], &rows);

        // Clock to output
        let _ = writeln!(
            text,
            "Table 3.{}.3 gives the delay from the rising edge of {} to {} and the slew of {}, in ps, at three points of clock slew and load. \
             Each output edge is stored from a long setup.",
            section, flop.clock, flop.output, flop.output
        );
        let _ = writeln!(text);
        let mut rows = Vec::new();
        for (point, (slew, load)) in POINTS.iter().enumerate() {
            let at = format!("{} to {}, {} ps, {} fF", flop.clock, flop.output, ps(*slew), ff(*load));
            let entries: [(&str, &str, fn(&ClockToOutput) -> f64); 4] = [
                ("delay, output rising", "cell_rise", |f| f.rise_delay),
                ("delay, output falling", "cell_fall", |f| f.fall_delay),
                ("slew, output rising", "rise_transition", |f| f.rise_transition),
                ("slew, output falling", "fall_transition", |f| f.fall_transition),
            ];
            for (label, kind, pick) in entries {
                rows.push(vec![
                    format!("{}: {}", at, label),
                    ps(pick(&ours.clock_to_output[point])),
                    ps(pick(&theirs.clock_to_output[point])),
                    kit_value(&|lib| lib.timing(page.kit, &flop.output, &flop.clock, kind, *slew, *load), ps)?,
                ]);
            }
        }
        table(text, &["arc and point", short, page.kit, &heading], &rows);

        // Pulse widths
        let _ = writeln!(
            text,
            "Table 3.{}.4 gives the least width of a {} pulse, in ps, at 50 % of the supply, at a clock slew of {} ps and a load of {} fF. \
             A high pulse must store either value, and a low pulse must let the next rising edge store either value, by the 10 % rule of table 3.{}.2 against the same test with a 10 ns pulse.",
            section,
            flop.clock,
            ps(slew),
            ff(load),
            section
        );
        let _ = writeln!(text);
        let mut rows = Vec::new();
        for (slot, label) in ["high", "low"].into_iter().enumerate() {
            rows.push(vec![
                format!("{} {}", flop.clock, label),
                ps(ours.pulse[slot]),
                ps(theirs.pulse[slot]),
                kit_value(&|lib| lib.pulse_width(page.kit, &flop.clock, slot == 0, slew), ps)?,
            ]);
        }
        table(text, &["pulse", short, page.kit, &heading], &rows);
        for (figures, name) in flop.cells.iter().zip([short, page.kit]) {
            let at_floor: Vec<&str> = ["high", "low"].into_iter().zip(figures.pulse).filter(|(_, width)| *width <= figures.pulse_floor).map(|(label, _)| label).collect();
            if !at_floor.is_empty() {
                let _ = writeln!(
                    text,
                    "The {} pulse of {} {} the narrowest that the bench draws at this slew (the ramp and a flat top of {} ps). {} stores at that width, so its least width lies below it.",
                    at_floor.join(" and the "),
                    name,
                    if at_floor.len() == 1 { "is" } else { "are" },
                    ps(figures.pulse_floor - ramp(slew)),
                    name
                );
                let _ = writeln!(text);
            }
        }

        // Clock energy per cycle
        let _ = writeln!(
            text,
            "Table 3.{}.5 gives the energy drawn from VPWR and VPB over one whole clock cycle (a rising and a falling edge of {}), less leakage, in fJ. \
             With {} steady, {} does not switch. With {} toggling, {} changes while {} is low in every cycle, {} switches at every rising edge, \
             and the figure is the mean of a cycle in which {} rises and one in which it falls, with the charge that the load draws. \
             The driver of {} spends the supply times the charge that {} takes on its rising edge, which is given in a row of its own. \
             The kit's Liberty column adds {}'s rise_power and fall_power, and with {} toggling also half of the rise_power and fall_power of {} from {}, \
             half of those of {} and half of the load's C V^2, as a power tool adds them up. Its driver row is rise_capacitance times the square of the supply.",
            section,
            flop.clock,
            flop.data,
            flop.output,
            flop.data,
            flop.data,
            flop.clock,
            flop.output,
            flop.output,
            flop.clock,
            flop.clock,
            flop.clock,
            flop.data,
            flop.output,
            flop.clock,
            flop.data
        );
        let _ = writeln!(text);
        let mut rows = Vec::new();
        let mut steady_ratio: Option<(String, f64)> = None;
        let mut driven_ratio: Option<(String, f64)> = None;
        let greatest = |slot: &mut Option<(String, f64)>, label: &str, ratio: f64| {
            if slot.as_ref().is_none_or(|(_, known)| ratio > *known) {
                *slot = Some((label.to_string(), ratio));
            }
        };
        for (point, (slew, load)) in ENERGY_POINTS.iter().enumerate() {
            let at = format!("{} ps, {} fF", ps(*slew), ff(*load));
            let [mine, kit] = [&ours.energy[point], &theirs.energy[point]];
            let driver = [mine.clock_charge * corner.vdd, kit.clock_charge * corner.vdd];
            let what = |label: &str| format!("{} at corner {}, {}", cell.name, corner.name, label);
            for (state, name) in ["low", "high"].into_iter().enumerate() {
                let label = format!("{} and {} {}, {}", flop.data, flop.output, name, at);
                let ratio = energy_ratio(mine.steady[state], kit.steady[state], &what(&label))?;
                greatest(&mut steady_ratio, &label, ratio);
                greatest(&mut driven_ratio, &label, energy_ratio(mine.steady[state] + driver[0], kit.steady[state] + driver[1], &what(&label))?);
                rows.push(vec![
                    label,
                    fj(mine.steady[state]),
                    fj(kit.steady[state]),
                    ratio_text(ratio),
                    kit_value(&|lib| kit_cycle_energy(lib, page.kit, flop, *slew, *load, corner.vdd, false), fj)?,
                ]);
            }
            let label = format!("{} toggling, {}", flop.data, at);
            rows.push(vec![
                label.clone(),
                fj(mine.toggling),
                fj(kit.toggling),
                ratio_text(energy_ratio(mine.toggling, kit.toggling, &what(&label))?),
                kit_value(&|lib| kit_cycle_energy(lib, page.kit, flop, *slew, *load, corner.vdd, true), fj)?,
            ]);
            let label = format!("driver of {}, {}", flop.clock, at);
            rows.push(vec![
                label.clone(),
                fj(driver[0]),
                fj(driver[1]),
                ratio_text(energy_ratio(driver[0], driver[1], &what(&label))?),
                kit_value(&|lib| Ok(lib.capacitance(page.kit, &flop.clock, "rise_capacitance")? * corner.vdd * corner.vdd), fj)?,
            ]);
        }
        table(text, &["cycle", short, page.kit, "ratio", &heading], &rows);
        let (steady, driven) = (steady_ratio.expect("energy points are listed"), driven_ratio.expect("energy points are listed"));
        let _ = writeln!(
            text,
            "With {} steady, {} draws at most {} times the energy per clock cycle of {} from its supplies ({}). \
             With the energy of the driver of {} added to each cell, the greatest ratio is {} ({}).",
            flop.data,
            short,
            ratio_text(steady.1),
            page.kit,
            steady.0,
            flop.clock,
            ratio_text(driven.1),
            driven.0
        );
        let _ = writeln!(text);

        // Leakage
        let _ = writeln!(
            text,
            "Table 3.{}.6 gives the leakage of each state of {}, {} and {}, in pW, as the power from every source at gmin 1e-15. \
             Each state is written by clock and data edges of {:.0} ps and held for {:.0} us and for {:.0} us, and the power is the lesser mean over the last {:.0} % of each hold, that of the shorter hold where the state is lost in the longer.",
            section,
            flop.clock,
            flop.data,
            flop.output,
            flop::LEAK_SLEW_S / 1e-12,
            flop::LEAK_HOLDS_S[0] / 1e-6,
            flop::LEAK_HOLDS_S[1] / 1e-6,
            flop::LEAK_WINDOW_SHARE * 100.0
        );
        let _ = writeln!(text);
        let mut rows = Vec::new();
        for (state, powers) in &measured.leakage {
            rows.push(vec![format!("`{}`", function::minterm(state)), pw(powers[0]), pw(powers[1]), kit_value(&|lib| lib.leakage(page.kit, state), pw)?]);
        }
        table(text, &["state", short, page.kit, &heading], &rows);
        let summary = leakage_summary(&measured.leakage, names)?;
        let _ = writeln!(
            text,
            "The highest leakage of {} is {} pW, in state `{}`, and that of {} is {} pW, in state `{}`. \
             The greatest ratio of {} to {} in one state is {}, in state `{}`.",
            short,
            pw(summary.worst[0].1),
            summary.worst[0].0,
            page.kit,
            pw(summary.worst[1].1),
            summary.worst[1].0,
            short,
            page.kit,
            ratio_text(summary.ratio.1),
            summary.ratio.0
        );
        let _ = writeln!(text);
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::super::{Measured, PairExtraction, Parasitics};
    use super::*;
    use crate::char::library::Corner;
    use crate::netlist;
    use std::path::{Path, PathBuf};

    const KIT: &str = "sky130_fd_sc_hd__dfxtp_1";
    const NS: f64 = 1e-9;
    const PS: f64 = 1e-12;
    const FF: f64 = 1e-15;

    fn root() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).to_path_buf()
    }

    fn case_text() -> String {
        std::fs::read_to_string(root().join("tests/cases/datasheet/dfxtp_1.lib")).unwrap()
    }

    fn case() -> KitLiberty {
        KitLiberty::read(&root().join("tests/cases/datasheet/dfxtp_1.lib")).unwrap()
    }

    // The case file changed once, written under target/
    fn changed(name: &str, old: &str, new: &str) -> KitLiberty {
        let text = case_text();
        assert!(text.contains(old), "no '{}' in the case file", old);
        let path = root().join("target/test-datasheet/sequential").join(name);
        crate::error::write_file(&path, text.replacen(old, new, 1).as_bytes()).unwrap();
        KitLiberty::read(&path).unwrap()
    }

    fn close(found: f64, expected: f64, tolerance: f64) -> bool {
        (found - expected).abs() <= tolerance
    }

    // ---------------------------------------------------------------------------
    // The kit's Liberty values
    // ---------------------------------------------------------------------------

    #[test]
    fn constraints_of_the_kit_at_its_grid_and_between() {
        let lib = case();
        let setup = |rises: bool, data: f64, clock: f64| lib.constraint(KIT, "D", "CLK", "setup_rising", rises, data, clock).unwrap();
        let hold = |rises: bool, data: f64, clock: f64| lib.constraint(KIT, "D", "CLK", "hold_rising", rises, data, clock).unwrap();

        // index_1 is the clock's slew and index_2 the data's: unequal corners in both orders
        assert!(close(setup(true, 0.01 * NS, 0.01 * NS), 0.0508281 * NS, 1e-18));
        assert!(close(setup(true, 0.5 * NS, 0.01 * NS), 0.1649557 * NS, 1e-18));
        assert!(close(setup(true, 0.01 * NS, 0.5 * NS), -0.0181335 * NS, 1e-18));
        assert!(close(setup(false, 1.5 * NS, 1.5 * NS), 0.4036113 * NS, 1e-18));
        assert!(close(hold(true, 0.5 * NS, 0.01 * NS), -0.1316588 * NS, 1e-18));
        assert!(close(hold(false, 0.01 * NS, 0.5 * NS), 0.0636374 * NS, 1e-18));

        // bilinear at the page's point, worked by hand
        let (slew, _) = CONSTRAINT_POINT;
        assert!(close(setup(true, slew, slew), 58.712 * PS, 0.01 * PS), "{}", setup(true, slew, slew));
        assert!(close(setup(false, slew, slew), 121.763 * PS, 0.01 * PS));
        assert!(close(hold(true, slew, slew), -35.445 * PS, 0.01 * PS));
        assert!(close(hold(false, slew, slew), -64.092 * PS, 0.01 * PS));
    }

    #[test]
    fn pulse_widths_energies_and_pins_of_the_kit() {
        let lib = case();
        assert!(close(lib.pulse_width(KIT, "CLK", true, 0.01 * NS).unwrap(), 0.1686861 * NS, 1e-18));
        assert!(close(lib.pulse_width(KIT, "CLK", false, 0.01 * NS).unwrap(), 0.2082325 * NS, 1e-18));
        assert!(close(lib.pulse_width(KIT, "CLK", true, 0.1 * NS).unwrap(), 290.764 * PS, 0.01 * PS));
        assert!(close(lib.pulse_width(KIT, "CLK", false, 0.1 * NS).unwrap(), 323.047 * PS, 0.01 * PS));
        assert!(close(lib.input_energy(KIT, "CLK", 0.01 * NS).unwrap(), 40.5342 * FF, 1e-21), "{}", lib.input_energy(KIT, "CLK", 0.01 * NS).unwrap());
        assert!(close(lib.input_energy(KIT, "D", 1.5 * NS).unwrap(), (6.4295 + 0.3431) * FF, 1e-21));
        assert!(close(lib.capacitance(KIT, "CLK", "rise_capacitance").unwrap(), 1.877 * FF, 1e-21));
        assert!(close(lib.capacitance(KIT, "D", "fall_capacitance").unwrap(), 1.681 * FF, 1e-21));
        assert!(close(lib.timing(KIT, "Q", "CLK", "cell_rise", 0.122474 * NS, 9.00162 * FF).unwrap(), 0.3697138 * NS, 1e-17));
        assert!(close(lib.timing(KIT, "Q", "CLK", "fall_transition", 0.01 * NS, 0.5 * FF).unwrap(), 0.017013 * NS, 1e-17));
        let state = |clock: bool, data: bool, output: bool| vec![("CLK".to_string(), clock), ("D".to_string(), data), ("Q".to_string(), output)];
        assert!(close(lib.leakage(KIT, &state(true, true, false)).unwrap(), 9.126e-12, 1e-20));
        assert!(close(lib.leakage(KIT, &state(false, true, false)).unwrap(), 9.2298e-12, 1e-20));
        assert!(close(lib.leakage(KIT, &state(false, false, true)).unwrap(), 8.3967e-12, 1e-20));
    }

    #[test]
    fn kit_energy_per_cycle_adds_what_a_power_tool_adds() {
        let lib = case();
        let flop = measured_flop(1.0, 1.0);
        let steady = kit_cycle_energy(&lib, KIT, &flop, 0.01 * NS, 0.5 * FF, 1.8, false).unwrap();
        assert!(close(steady, 40.5342 * FF, 1e-21), "{}", steady);
        // clock 40.5342, half of Q's 17.7646 + 19.0634, half of D's 5.4714 - 0.4267, half of 0.5 fF by 1.8 V squared
        let toggling = kit_cycle_energy(&lib, KIT, &flop, 0.01 * NS, 0.5 * FF, 1.8, true).unwrap();
        assert!(close(toggling, (40.5342 + 18.414 + 2.52235 + 0.81) * FF, 1e-21), "{}", toggling);
    }

    #[test]
    fn missing_or_garbled_kit_tables_are_refused() {
        let slew = 0.1 * NS;
        let lib = changed("no_pulse.lib", "timing_type : \"min_pulse_width\";", "timing_type : \"minimum_period\";");
        assert!(lib.pulse_width(KIT, "CLK", true, slew).unwrap_err().message.contains("CLK has 0 min_pulse_width groups from CLK where one is read"));

        let lib = changed("no_hold_rise.lib", "rise_constraint (\"vio_3_3_1\") {\n                    index_1(\"0.0100000000, 0.5000000000, 1.5000000000\");\n                    index_2(\"0.0100000000, 0.5000000000, 1.5000000000\");\n                    values(\"-0.0285176000", "rise_other (\"vio_3_3_1\") {\n                    index_1(\"0.0100000000, 0.5000000000, 1.5000000000\");\n                    index_2(\"0.0100000000, 0.5000000000, 1.5000000000\");\n                    values(\"-0.0285176000");
        assert!(lib.constraint(KIT, "D", "CLK", "hold_rising", true, slew, slew).unwrap_err().message.contains("no rise_constraint"));
        assert!(lib.constraint(KIT, "D", "CLK", "hold_rising", false, slew, slew).is_ok());

        for (name, old, new, expected) in [
            ("garbled_pulse.lib", "0.1686861000", "0.16868x1000", "values: '0.16868x1000' is not a number"),
            ("garbled_index.lib", "index_1(\"0.0100000000, 0.5000000000, 1.5000000000\");\n                    values(\"0.1686861000", "index_1(\"0.0100000000, 0.5O00000000, 1.5000000000\");\n                    values(\"0.1686861000", "index_1: '0.5O00000000' is not a number"),
            ("short_pulse.lib", "0.1686861000, 0.8333333000, 2.5000000000", "0.1686861000, 0.8333333000", "values do not fit an index of 3"),
            ("falling_index.lib", "index_1(\"0.0100000000, 0.5000000000, 1.5000000000\");\n                    values(\"0.1686861000", "index_1(\"0.5000000000, 0.0100000000, 1.5000000000\");\n                    values(\"0.1686861000", "index_1 does not rise"),
            ("index_not_a_number.lib", "index_1(\"0.0100000000, 0.5000000000, 1.5000000000\");\n                    values(\"0.1686861000", "index_1(\"0.0100000000, nan, 1.5000000000\");\n                    values(\"0.1686861000", "an index is not finite"),
            ("not_a_number.lib", "0.1686861000", "nan", "values do not fit an index of 3"),
            ("endless_index.lib", "index_1(\"0.0100000000, 0.5000000000, 1.5000000000\");\n                    values(\"0.1686861000", "index_1(\"0.0100000000, inf, 1.5000000000\");\n                    values(\"0.1686861000", "index_1: an index is not finite"),
            ("empty_values.lib", "values(\"0.1686861000, 0.8333333000, 2.5000000000\")", "values(\"\")", "values: '' is not a number"),
            ("no_template.lib", "lu_table_template (\"constraint_3_0_1\")", "lu_table_template (\"constraint_other\")", "no template 'constraint_3_0_1'"),
            ("odd_variable.lib", "variable_1 : \"related_pin_transition\";\n        index_1(\"1, 2, 3\");\n    }\n    lu_table_template (\"del_1_7_7\")", "variable_1 : \"output_voltage\";\n        index_1(\"1, 2, 3\");\n    }\n    lu_table_template (\"del_1_7_7\")", "variable_1 'output_voltage', which is not read"),
        ] {
            let error = changed(name, old, new).pulse_width(KIT, "CLK", true, slew).unwrap_err();
            assert!(error.message.contains(expected), "{}: {}", name, error);
        }

        let garbled = changed("garbled_setup.lib", "-0.0181335000", "-0.01813,35000");
        assert!(garbled.constraint(KIT, "D", "CLK", "setup_rising", true, slew, slew).unwrap_err().message.contains("values do not fit an index of 3 by 3"));
        let garbled = changed("garbled_energy.lib", "0.0178184000", "O.0178184000");
        assert!(garbled.input_energy(KIT, "CLK", slew).unwrap_err().message.contains("'O.0178184000' is not a number"));
        let twice = changed("two_powers.lib", "            max_transition : 1.5000000000;\n            rise_capacitance : 0.0018770000;", "            internal_power () { }\n            max_transition : 1.5000000000;\n            rise_capacitance : 0.0018770000;");
        assert!(twice.input_energy(KIT, "CLK", slew).unwrap_err().message.contains("CLK has 2 internal_power groups where one is read"));
        let state = vec![("CLK".to_string(), true), ("D".to_string(), true), ("Q".to_string(), true)];
        let unlisted = changed("unlisted_state.lib", "when : \"CLK&D&Q\";", "when : \"CLK&D&Q&!D\";");
        assert!(unlisted.leakage(KIT, &state).unwrap_err().message.contains("has 0 leakage groups for state CLK&D&Q"));
        assert!(case().constraint(KIT, "D", "CLK", "recovery_rising", true, slew, slew).unwrap_err().message.contains("0 recovery_rising groups"));
        assert!(case().pulse_width(KIT, "GATE", true, slew).unwrap_err().message.contains("has no pin GATE"));
        assert!(case().pulse_width("sky130_fd_sc_hd__dfxtp_2", "CLK", true, slew).unwrap_err().message.contains("no cell sky130_fd_sc_hd__dfxtp_2"));
    }

    // ---------------------------------------------------------------------------
    // Toggling energy
    // ---------------------------------------------------------------------------

    fn toggle(source: &str, name: &str, folder: &str, loads: &[f64]) -> Result<Vec<f64>> {
        let cell = netlist::read_cell(&root().join("cells/tspcff_1.sp"))?;
        let flop = Flop::of(&cell)?;
        let dut = bench::read_extracted(&root().join(source), name, &cell.ports, "yolt")?;
        let circuit = bench::deck(std::slice::from_ref(&dut), 1.8)?;
        let runs = root().join("target/test-datasheet/toggle").join(folder);
        let _ = std::fs::remove_dir_all(&runs);
        std::fs::create_dir_all(&runs).unwrap();
        let mut session = Session::start(&crate::char::ngspice::Setup::kit()?, &runs, "toggle", "tt", &circuit)?;
        session.set_temperature(27.0)?;
        let mut found = Vec::new();
        for load in loads {
            found.push(toggling_energy(&mut session, &dut, &flop, 100.0 * PS, *load, &StateLeakage::none(), 1.8)?.0);
        }
        session.finish()?;
        Ok(found)
    }

    // The source netlist of tspcff_1 stands in for an extracted one. 5.5 fF more load takes half its C V^2 more
    // in a cycle, 8.9 fJ; the cell's own share moves a little with the load.
    #[test]
    fn toggling_energy_takes_the_load_once_in_two_cycles() {
        let found = toggle("cells/tspcff_1.sp", "yolt__tspcff_1", "source", &[LIGHT_LOAD_F, 6.0 * FF]).unwrap();
        assert!(found[0] > 2.0 * FF && found[0] < 100.0 * FF, "{:?}", found);
        let extra = found[1] - found[0];
        assert!(extra > 0.8 * 8.91 * FF && extra < 1.2 * 8.91 * FF, "{:?}", found);
    }

    #[test]
    fn a_cell_that_does_not_store_fails_the_toggling_cycle() {
        let error = toggle("tests/cases/datasheet/stuck_flop.sp", "yolt__stuck_1", "stuck", &[LIGHT_LOAD_F]).unwrap_err();
        assert!(error.message.starts_with("yolt__stuck_1: output Q is at "), "{}", error);
        assert!(error.message.contains(" V at 2945.0 ps with D toggling, where the clock edge at 2080.0 ps stores 1"), "{}", error);
    }

    #[test]
    fn an_output_that_does_not_settle_fails_by_name() {
        let error = toggle("tests/cases/datasheet/slow_flop.sp", "yolt__slow_1", "slow", &[6.0 * FF]).unwrap_err();
        assert_eq!(error.message, "yolt__slow_1: output Q does not settle with D toggling at slew 100.0 ps and load 6.00 fF");
    }

    // ---------------------------------------------------------------------------
    // Worst leakage and ratios
    // ---------------------------------------------------------------------------

    fn states(values: &[(bool, bool, bool, f64, f64)]) -> Vec<(Vec<(String, bool)>, [f64; 2])> {
        values.iter().map(|(clock, data, output, ours, kit)| (vec![("CLK".to_string(), *clock), ("D".to_string(), *data), ("Q".to_string(), *output)], [*ours, *kit])).collect()
    }

    #[test]
    fn worst_states_and_ratio_in_either_order() {
        // ours leaks most in !CLK&!D&!Q, the kit in CLK&D&Q, and the greatest ratio is in CLK&!D&Q
        let list = [(false, false, false, 9e-12, 8e-12), (true, false, true, 6e-12, 2e-12), (true, true, true, 1e-12, 10e-12), (false, true, true, 2e-12, 4e-12)];
        let forward = states(&list);
        let mut backward = forward.clone();
        backward.reverse();
        for order in [forward, backward] {
            let summary = leakage_summary(&order, ["ours", "kit"]).unwrap();
            assert_eq!(summary.worst[0], ("!CLK&!D&!Q".to_string(), 9e-12));
            assert_eq!(summary.worst[1], ("CLK&D&Q".to_string(), 10e-12));
            assert_eq!(summary.ratio.0, "CLK&!D&Q");
            assert!(close(summary.ratio.1, 3.0, 1e-12));
        }

        // equal values: the first state in the list wins
        let tied = states(&[(false, false, true, 5e-12, 5e-12), (true, true, false, 5e-12, 5e-12)]);
        let summary = leakage_summary(&tied, ["ours", "kit"]).unwrap();
        assert_eq!((summary.worst[0].0.as_str(), summary.worst[1].0.as_str(), summary.ratio.0.as_str()), ("!CLK&!D&Q", "!CLK&!D&Q", "!CLK&!D&Q"));
    }

    #[test]
    fn ratios_keep_two_digits() {
        assert_eq!(ratio_text(0.58), "0.58");
        assert_eq!(ratio_text(0.3966), "0.40");
        assert_eq!(ratio_text(0.0015), "0.0015");
        assert_eq!(ratio_text(5.0), "5.00");
        assert_eq!(ratio_text(12.345), "12.35");
        assert_eq!(ratio_text(0.0), "0.00");
    }

    #[test]
    fn leakage_without_a_ratio_is_refused() {
        let zero = states(&[(false, false, false, 1e-12, 2e-12), (true, false, false, 1e-12, 0.0)]);
        assert!(leakage_summary(&zero, ["ours", "kit"]).unwrap_err().message.contains("kit leaks 0e0 W in state CLK&!D&!Q, so no ratio can be formed"));
        let not_a_number = states(&[(false, false, false, f64::NAN, 2e-12)]);
        assert!(leakage_summary(&not_a_number, ["ours", "kit"]).unwrap_err().message.contains("ours: leakage NaN W in state !CLK&!D&!Q is not a number"));
        assert!(leakage_summary(&[], ["ours", "kit"]).unwrap_err().message.contains("no leakage state"));
        assert!(energy_ratio(1e-15, 0.0, "steady").unwrap_err().message.contains("steady: no ratio"));
        assert!(energy_ratio(1e-15, -2e-15, "steady").is_err());
        assert!(energy_ratio(f64::INFINITY, 2e-15, "steady").is_err());
        assert!(close(energy_ratio(1e-15, 4e-15, "steady").unwrap(), 0.25, 1e-12));
    }

    // ---------------------------------------------------------------------------
    // Page
    // ---------------------------------------------------------------------------

    fn figures(scale: f64, steady: [f64; 2]) -> FlopFigures {
        let point = |index: usize| ClockToOutput {
            rise_delay: scale * (100.0 + 10.0 * index as f64) * PS,
            fall_delay: scale * (90.0 + 10.0 * index as f64) * PS,
            rise_transition: scale * (30.0 + 20.0 * index as f64) * PS,
            fall_transition: scale * (20.0 + 20.0 * index as f64) * PS,
        };
        FlopFigures {
            clock_to_output: (0..POINTS.len()).map(point).collect(),
            constraints: [scale * 40.0 * PS, scale * 60.0 * PS, scale * -20.0 * PS, scale * -30.0 * PS],
            pulse: [scale * 150.0 * PS, scale * 170.0 * PS],
            pulse_floor: 100.0 * PS,
            data_charge: [scale * 1.8 * 1.5 * FF, scale * 1.8 * 1.4 * FF],
            clock_charge: [scale * 1.8 * 2.5 * FF, scale * 1.8 * 2.4 * FF],
            energy: vec![
                CycleEnergy { steady, toggling: 3.0 * steady[0], clock_charge: scale * 2.0 * FF },
                CycleEnergy { steady, toggling: 4.0 * steady[0], clock_charge: scale * 2.5 * FF },
            ],
        }
    }

    fn measured_flop(ours: f64, kit: f64) -> FlopMeasured {
        FlopMeasured {
            clock: "CLK".to_string(),
            data: "D".to_string(),
            output: "Q".to_string(),
            cells: [figures(ours, [5.0 * FF, 7.0 * FF]), figures(kit, [20.0 * FF, 20.0 * FF])],
        }
    }

    fn corner(name: &str, process: &str, temp: f64) -> Corner {
        Corner { name: name.to_string(), process: process.to_string(), vdd: 1.8, temp }
    }

    fn measured(corner: Corner, flop: FlopMeasured, leakage: Vec<(Vec<(String, bool)>, [f64; 2])>) -> Measured {
        Measured { corner, version: "ngspice-45".to_string(), points: Vec::new(), leakage, power_up: None, flop: Some(flop) }
    }

    fn eight(ours: [f64; 8], kit: [f64; 8]) -> Vec<(Vec<(String, bool)>, [f64; 2])> {
        let mut list = Vec::new();
        for (index, (clock, data, output)) in [(false, false, false), (false, false, true), (false, true, false), (false, true, true), (true, false, false), (true, false, true), (true, true, false), (true, true, true)].into_iter().enumerate() {
            list.push((vec![("CLK".to_string(), clock), ("D".to_string(), data), ("Q".to_string(), output)], [ours[index], kit[index]]));
        }
        list
    }

    fn write(all: &[Measured], lib: Option<&KitLiberty>) -> Result<String> {
        let cell = netlist::read_cell(&root().join("cells/tspcff_1.sp")).unwrap();
        let page = Page {
            cell: &cell,
            kit: KIT,
            area: (4.14, 4.08),
            kit_area: (7.36, 2.72),
            wiring: (3.1e-15, 6.2e-15),
            extraction: PairExtraction { parasitics: Parasitics::ResistanceAndCapacitance, ours_mos: true, kit_mos: true },
            picture: Some("tspcff_1.png"),
            measured: all,
            kit_lib: lib,
            command: "yolt datasheet cells/tspcff_1.sp",
            commit: "abc1234",
            models: "the kit's models".to_string(),
            kit_models: Vec::new(),
        };
        super::super::write_page(&page)
    }

    fn pico(values: [f64; 8]) -> [f64; 8] {
        values.map(|value| value * PS)
    }

    #[test]
    fn page_of_a_flip_flop() {
        let lib = case();
        // tspcff_1 leaks most in CLK&!D&!Q, dfxtp_1 in CLK&D&Q, and the greatest ratio is in CLK&!D&Q; ss takes the
        // states in the reverse order
        let leakage = eight(pico([2.0, 3.0, 1.0, 4.0, 6.0, 0.5, 1.5, 2.5]), pico([8.0, 8.0, 8.0, 8.0, 8.0, 0.1, 8.0, 9.0]));
        let mut reversed = leakage.clone();
        reversed.reverse();
        let all = [
            measured(corner("tt_027C_1v80", "tt", 27.0), measured_flop(1.0, 2.0), leakage),
            measured(corner("ss_125C_1v80", "ss", 125.0), measured_flop(1.5, 3.0), reversed),
        ];
        let text = write(&all, Some(&lib)).unwrap();
        crate::error::write_file(&root().join("target/test-datasheet/sequential/page.md"), text.as_bytes()).unwrap();
        for line in [
            "The cell is a flip-flop that stores D as its state IQ on the rising edge of CLK, and computes Q = IQ. It is compared with `sky130_fd_sc_hd__dfxtp_1`",
            "| area (um2) | 16.8912 | 20.0192 |",
            "![yolt__tspcff_1 layout](tspcff_1.png)",
            "### 3.1 Corner tt_027C_1v80",
            "made by `yolt datasheet cells/tspcff_1.sp` at commit abc1234, corner tt_027C_1v80 (ngspice-45)",
            "The kit's Liberty column is read from `dfxtp_case`.",
            "| pin | tspcff_1 | sky130_fd_sc_hd__dfxtp_1 | sky130_fd_sc_hd__dfxtp_1 Liberty (25 C) |",
            "| D rise | 1.50 | 3.00 | 1.67 |",
            "| CLK fall | 2.40 | 4.80 | 1.71 |",
            "at a data and clock slew of 100.0 ps and a load of 6.00 fF",
            "| setup, D rising | 40.0 | 80.0 | 58.7 |",
            "| setup, D falling | 60.0 | 120.0 | 121.8 |",
            "| hold, D rising | -20.0 | -40.0 | -35.4 |",
            "| hold, D falling | -30.0 | -60.0 | -64.1 |",
            "| CLK to Q, 40.0 ps, 2.00 fF: delay, output rising | 100.0 | 200.0 |",
            "| CLK to Q, 400.0 ps, 40.00 fF: slew, output falling | 60.0 | 120.0 |",
            "| CLK high | 150.0 | 300.0 | 290.8 |",
            "| CLK low | 170.0 | 340.0 | 323.0 |",
            "| cycle | tspcff_1 | sky130_fd_sc_hd__dfxtp_1 | ratio | sky130_fd_sc_hd__dfxtp_1 Liberty (25 C) |",
            "| D and Q low, 100.0 ps, 0.50 fF | 5.00 | 20.00 | 0.25 |",
            "| D and Q high, 100.0 ps, 6.00 fF | 7.00 | 20.00 | 0.35 |",
            "| D toggling, 100.0 ps, 6.00 fF | 20.00 | 80.00 | 0.25 |",
            "With D steady, tspcff_1 draws at most 0.35 times the energy per clock cycle of sky130_fd_sc_hd__dfxtp_1 from its supplies (D and Q high, 100.0 ps, 0.50 fF). \
             With the energy of the driver of CLK added to each cell, the greatest ratio is 0.40 (D and Q high, 100.0 ps, 6.00 fF).",
            "| driver of CLK, 100.0 ps, 0.50 fF | 3.60 | 7.20 | 0.50 | 6.08 |",
            "| `CLK&D&!Q` | 1.50 | 8.00 | 9.13 |",
            "| `CLK&!D&Q` | 0.500 | 0.100 | 8.47 |",
            "Each state is written by clock and data edges of 122 ps and held for 10 us and for 100 us, and the power is the lesser mean over the last 20 % of each hold, that of the shorter hold where the state is lost in the longer.",
            "### 3.2 Corner ss_125C_1v80",
            "The kit ships no Liberty file at this corner, so its column is empty.",
            "| setup, D rising | 60.0 | 120.0 |  |",
            "| D toggling, 100.0 ps, 0.50 fF | 15.00 | 60.00 | 0.25 |  |",
        ] {
            assert!(text.contains(line), "no '{}' in\n{}", line, text);
        }
        let summary = "The highest leakage of tspcff_1 is 6.00 pW, in state `CLK&!D&!Q`, and that of sky130_fd_sc_hd__dfxtp_1 is 9.00 pW, in state `CLK&D&Q`. \
             The greatest ratio of tspcff_1 to sky130_fd_sc_hd__dfxtp_1 in one state is 5.00, in state `CLK&!D&Q`.";
        assert_eq!(text.matches(summary).count(), 2, "{}", text);
        for section in 1..=2 {
            for number in 1..=6 {
                assert!(text.contains(&format!("Table 3.{}.{} gives", section, number)), "no table 3.{}.{}", section, number);
            }
        }

        assert!(!text.contains("the narrowest that the bench draws"), "{}", text);

        // the kit's toggling cycle at the light load, from the case file at 100 ps
        let toggling = kit_cycle_energy(&lib, KIT, &all[0].flop.clone().unwrap(), 0.1 * NS, LIGHT_LOAD_F, 1.8, true).unwrap();
        assert!(close(toggling, 61.136 * FF, 0.005 * FF), "{}", toggling);
        assert!(text.contains(&format!("| D toggling, 100.0 ps, 0.50 fF | 15.00 | 60.00 | 0.25 | {:.2} |", toggling / FF)), "{}", text);
    }

    #[test]
    fn a_pulse_at_the_narrowest_width_is_named() {
        let lib = case();
        let leakage = eight([1e-12; 8], [2e-12; 8]);
        let mut flop = measured_flop(1.0, 1.0);
        flop.cells[0].pulse = [ramp(100.0 * PS) + 1.0 * PS, 180.0 * PS];
        flop.cells[0].pulse_floor = ramp(100.0 * PS) + 1.0 * PS;
        let text = write(&[measured(corner("tt_027C_1v80", "tt", 27.0), flop.clone(), leakage.clone())], Some(&lib)).unwrap();
        assert!(text.contains("| CLK high | 167.7 | 150.0 | 290.8 |"), "{}", text);
        assert!(text.contains("The high pulse of tspcff_1 is the narrowest that the bench draws at this slew (the ramp and a flat top of 1.0 ps). tspcff_1 stores at that width, so its least width lies below it."), "{}", text);
        assert!(!text.contains("pulse of sky130_fd_sc_hd__dfxtp_1 is the narrowest"), "{}", text);

        // both widths of the kit cell at its floor, and just above it none
        flop.cells[1].pulse_floor = 180.0 * PS;
        flop.cells[1].pulse = [180.0 * PS, 180.0 * PS];
        let text = write(&[measured(corner("tt_027C_1v80", "tt", 27.0), flop.clone(), leakage.clone())], Some(&lib)).unwrap();
        assert!(text.contains("The high and the low pulse of sky130_fd_sc_hd__dfxtp_1 are the narrowest"), "{}", text);
        flop.cells[1].pulse = [180.1 * PS, 180.1 * PS];
        let text = write(&[measured(corner("tt_027C_1v80", "tt", 27.0), flop, leakage)], Some(&lib)).unwrap();
        assert!(!text.contains("pulse of sky130_fd_sc_hd__dfxtp_1 is the narrowest"), "{}", text);
    }

    #[test]
    fn steady_energy_ratio_is_the_greater_in_either_order() {
        let lib = case();
        let leakage = eight([1e-12; 8], [2e-12; 8]);
        for (steady, expected) in [([5.0 * FF, 9.0 * FF], "0.45 times the energy per clock cycle of sky130_fd_sc_hd__dfxtp_1 from its supplies (D and Q high, 100.0 ps, 0.50 fF)"), ([9.0 * FF, 5.0 * FF], "0.45 times the energy per clock cycle of sky130_fd_sc_hd__dfxtp_1 from its supplies (D and Q low, 100.0 ps, 0.50 fF)")] {
            let mut flop = measured_flop(1.0, 1.0);
            flop.cells[0].energy[0].steady = steady;
            flop.cells[0].energy[1].steady = [4.0 * FF, 4.0 * FF];
            let text = write(&[measured(corner("tt_027C_1v80", "tt", 27.0), flop, leakage.clone())], Some(&lib)).unwrap();
            assert!(text.contains(expected), "{}", text);
        }
    }

    #[test]
    fn a_page_without_its_figures_is_refused() {
        let lib = case();
        let leakage = eight([1e-12; 8], [2e-12; 8]);
        let mut short = measured_flop(1.0, 1.0);
        short.cells[1].clock_to_output.pop();
        let error = write(&[measured(corner("tt_027C_1v80", "tt", 27.0), short, leakage.clone())], Some(&lib)).unwrap_err();
        assert!(error.message.contains("has 2 clock-to-output points and 2 energy points, where the page has 3 and 2"), "{}", error);

        let mut none = measured(corner("tt_027C_1v80", "tt", 27.0), measured_flop(1.0, 1.0), leakage.clone());
        none.flop = None;
        assert!(write(&[none], Some(&lib)).unwrap_err().message.contains("corner tt_027C_1v80 has no flip-flop figures"));

        let mut zero = measured_flop(1.0, 1.0);
        zero.cells[1].energy[1].toggling = 0.0;
        let error = write(&[measured(corner("tt_027C_1v80", "tt", 27.0), zero, leakage.clone())], Some(&lib)).unwrap_err();
        assert!(error.message.contains("D toggling, 100.0 ps, 6.00 fF: no ratio"), "{}", error);

        let mut lacking = eight([1e-12; 8], [2e-12; 8]);
        lacking[3].1[1] = 0.0;
        let error = write(&[measured(corner("ss_125C_1v80", "ss", 125.0), measured_flop(1.0, 1.0), lacking)], None).unwrap_err();
        assert!(error.message.contains("sky130_fd_sc_hd__dfxtp_1 leaks 0e0 W in state !CLK&D&Q"), "{}", error);

        // a kit Liberty that lacks the flip-flop's tables fails the page at tt
        let no_pulse = changed("page_no_pulse.lib", "timing_type : \"min_pulse_width\";", "timing_type : \"minimum_period\";");
        let error = write(&[measured(corner("tt_027C_1v80", "tt", 27.0), measured_flop(1.0, 1.0), leakage)], Some(&no_pulse)).unwrap_err();
        assert!(error.message.contains("0 min_pulse_width groups"), "{}", error);
    }
}
