// ==================================================================================================
// sitemap.rs
// Site map of the harmonic-recombining gm array
// ==================================================================================================

use std::collections::BTreeMap;
use std::fmt::{self, Write};

use serde::{Deserialize, Serialize};

pub const ARRAY_CELL:  &str       = "hr_gm_array";
pub const UNIT_CELL:   &str       = "gm_unit";
pub const LOAD_CELL:   &str       = "gm_load";
pub const DUMMY_CELL:  &str       = "gm_dummy";
pub const UNIT_PORTS:  [&str; 7]  = ["inp", "inn", "outp", "outn", "tail", "vb", "vdd"];
pub const LOAD_PORTS:  [&str; 3]  = ["inp", "inn", "vdd"];
pub const ARRAY_PORTS: [&str; 12] = ["bb0", "bb1", "bb2", "bb3", "bb4", "bb5", "bb6", "bb7", "outp", "outn", "vb", "vdd"];

// A slip in the spec fails here instead of planning a grid of millions of sites.
pub const MAX_UNITS:   u32        = 1023;
const MAX_BALANCE_PASSES: u32   = 100;

// --------------------------------------------------------------------------------------------------
// Map in sizing.json
// --------------------------------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum Group {
    A,
    B,
    C,
}

impl Group {
    pub const ALL: [Group; 3] = [Group::A, Group::B, Group::C];

    /// Nets on inp and inn
    pub fn phase_pair(self) -> [&'static str; 2] {
        match self {
            Group::A => ["bb1", "bb5"],
            Group::B => ["bb0", "bb4"],
            Group::C => ["bb7", "bb3"],
        }
    }

    /// Source node that the group's units share
    pub fn tail(self) -> &'static str {
        match self {
            Group::A => "tail_a",
            Group::B => "tail_b",
            Group::C => "tail_c",
        }
    }
}

/// Pairs of bb nets that carry gate loads, the Q channel's pair last
pub const LOAD_PAIRS: [[&str; 2]; 4] = [["bb0", "bb4"], ["bb1", "bb5"], ["bb7", "bb3"], ["bb2", "bb6"]];

/// Loads on each pair of LOAD_PAIRS, so that every bb net carries as many gates as the largest group
pub fn load_counts(units_outer: u32, units_centre: u32) -> [u32; 4] {
    let most = units_outer.max(units_centre);
    [most - units_centre, most - units_outer, most - units_outer, most]
}

impl fmt::Display for Group {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        write!(formatter, "{self:?}")
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Role {
    Unit,
    Load,
    InnerDummy,
    EdgeDummy,
}

/// Net on each gm_unit port
#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Ties {
    pub inp: String,
    pub inn: String,
    pub outp: String,
    pub outn: String,
    pub tail: String,
    pub vb: String,
    pub vdd: String,
}

impl Ties {
    fn unit(group: Group) -> Ties {
        let [inp, inn] = group.phase_pair();
        Ties {
            inp: inp.into(),
            inn: inn.into(),
            outp: "outp".into(),
            outn: "outn".into(),
            tail: group.tail().into(),
            vb: "vb".into(),
            vdd: "vdd".into(),
        }
    }

    /// Gates on the pair and every other port on vdd
    fn load(pair: [&str; 2]) -> Ties {
        Ties { inp: pair[0].into(), inn: pair[1].into(), ..Ties::dummy() }
    }

    /// Every port on vdd, which holds the pmos tail off
    fn dummy() -> Ties {
        let vdd = || "vdd".to_string();
        Ties { inp: vdd(), inn: vdd(), outp: vdd(), outn: vdd(), tail: vdd(), vb: vdd(), vdd: vdd() }
    }

    /// Nets in UNIT_PORTS order
    pub fn nets(&self) -> [&str; 7] {
        [&self.inp, &self.inn, &self.outp, &self.outn, &self.tail, &self.vb, &self.vdd]
    }

    /// Nets in LOAD_PORTS order
    pub fn load_nets(&self) -> [&str; 3] {
        [&self.inp, &self.inn, &self.vdd]
    }
}

#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Site {
    pub column: u32,
    pub row: u32,
    pub role: Role,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub group: Option<Group>,
    /// Nets on inp and inn of a unit
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub phase_pair: Option<[String; 2]>,
    pub ties: Ties,
}

impl Site {
    pub fn instance(&self) -> String {
        format!("XSITE_{}_{}", self.column, self.row)
    }

    fn name(&self) -> String {
        let place = format!("({}, {})", self.column, self.row);
        match (self.role, self.group) {
            (Role::Unit, Some(group)) => format!("site {place} of group {group}"),
            (Role::Unit, None) => format!("unit {place}"),
            (Role::Load, _) => format!("load {place}"),
            (Role::InnerDummy, _) => format!("inner dummy {place}"),
            (Role::EdgeDummy, _) => format!("edge dummy {place}"),
        }
    }

    /// Role, group, phase pair and ties of the site alone
    fn check(&self, on_ring: bool) -> Result<(), String> {
        let name = self.name();
        match (on_ring, self.role) {
            (true, Role::EdgeDummy | Role::Load) | (false, Role::Unit | Role::InnerDummy) => {}
            (true, _) => return Err(format!("site map: {name} lies on the edge ring")),
            (false, _) => return Err(format!("site map: {name} lies inside the edge ring")),
        }

        let want = match (self.role, self.group) {
            (Role::Unit, None) => return Err(format!("site map: {name} has no group")),
            (Role::Unit, Some(group)) => {
                let pair = group.phase_pair();
                if self.phase_pair.as_ref().map(|have| [have[0].as_str(), have[1].as_str()]) != Some(pair) {
                    return Err(format!("site map: {name} is not on phase pair {} {}", pair[0], pair[1]));
                }
                Ties::unit(group)
            }
            (_, Some(group)) => return Err(format!("site map: {name} is in group {group}")),
            (Role::Load, None) => {
                let have = self.phase_pair.as_ref().map(|have| [have[0].as_str(), have[1].as_str()]);
                match have.and_then(|have| LOAD_PAIRS.into_iter().find(|pair| *pair == have)) {
                    Some(pair) => Ties::load(pair),
                    None => return Err(format!("site map: {name} is not on a load pair")),
                }
            }
            (_, None) => {
                if self.phase_pair.is_some() {
                    return Err(format!("site map: {name} has a phase pair"));
                }
                Ties::dummy()
            }
        };

        for ((port, have), want) in UNIT_PORTS.iter().zip(self.ties.nets()).zip(want.nets()) {
            if have != want {
                return Err(format!("site map: {name} ties {port} to {have}, not {want}"));
            }
        }
        Ok(())
    }
}

#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SiteMap {
    pub about: String,
    /// Whole grid, edge ring included
    pub columns: u32,
    pub rows: u32,
    /// Units of group A and of group C
    pub units_outer: u32,
    /// Units of group B
    pub units_centre: u32,
    /// Row by row from the bottom left
    pub sites: Vec<Site>,
}

// --------------------------------------------------------------------------------------------------
// Planning
// --------------------------------------------------------------------------------------------------

fn check_counts(units_outer: u32, units_centre: u32) -> Result<u32, String> {
    if units_outer == 0 {
        return Err("site map: units_outer is 0".into());
    }
    if !units_outer.is_multiple_of(2) {
        return Err(format!("site map: units_outer {units_outer} is odd, so groups A and C cannot sit in mirror pairs"));
    }
    if units_centre.is_multiple_of(2) {
        return Err(format!("site map: units_centre {units_centre} is even, so group B cannot hold the centre site"));
    }
    let units = 2 * u64::from(units_outer) + u64::from(units_centre);
    if units > u64::from(MAX_UNITS) {
        return Err(format!("site map: {units} units is more than {MAX_UNITS}"));
    }
    Ok(units as u32)
}

/// Odd columns and rows of the least inner grid that holds every unit
// Columns run from 2 rows - 3 to 2 rows + 1, about twice the rows. The least area wins because it keeps
// the dummies few (7 units take 3 x 3), and then the shape nearest twice as wide.
fn inner_grid(units: u32) -> (u32, u32) {
    let narrowest = |rows: u32| (2 * rows).saturating_sub(3).max(1);
    let rank = |(columns, rows): (u32, u32)| (columns * rows, columns.abs_diff(2 * rows));

    // Widest shape that holds the units
    let mut rows = 1;
    while (2 * rows + 1) * rows < units {
        rows += 2;
    }
    let mut best = (2 * rows + 1, rows);

    // Every shape that could be smaller
    while narrowest(rows) * rows <= rank(best).0 {
        for columns in (narrowest(rows)..=2 * rows + 1).step_by(2) {
            if columns * rows >= units && rank((columns, rows)) < rank(best) {
                best = (columns, rows);
            }
        }
        rows += 2;
    }
    best
}

/// Class of each place when places are handed out in turn, the class furthest behind its share first
fn spread(totals: &[u32]) -> Vec<usize> {
    let mut handed = vec![0; totals.len()];
    let mut order = Vec::new();
    while let Some(next) = (0..totals.len())
        .filter(|&k| handed[k] < totals[k])
        .min_by(|&k, &j| (handed[k] * totals[j]).cmp(&(handed[j] * totals[k])))
    {
        handed[next] += 1;
        order.push(next);
    }
    order
}

/// Group of each pair from the centre out, the group furthest behind its share first
fn interleave(totals: [u32; 3]) -> Vec<Group> {
    spread(&totals).into_iter().map(|k| Group::ALL[k]).collect()
}

/// Sites of the edge ring other than its corners, counter-clockwise from the bottom left
fn ring_sides(columns: u32, rows: u32) -> Vec<(u32, u32)> {
    let mut sides: Vec<(u32, u32)> = (1..columns - 1).map(|column| (column, 0)).collect();
    sides.extend((1..rows - 1).map(|row| (columns - 1, row)));
    sides.extend((1..columns - 1).rev().map(|column| (column, rows - 1)));
    sides.extend((1..rows - 1).rev().map(|row| (0, row)));
    sides
}

/// Spread between groups of the mean x2, y2 and xy of their sites, in site steps; B holds the centre too
fn moment_spread(offsets: &[(f64, f64)], groups: &[Group]) -> f64 {
    let mut sums = [[0.0; 3]; 3];
    let mut counts = [0.0, 1.0, 0.0];
    for (&(x, y), group) in offsets.iter().zip(groups) {
        let g = *group as usize;
        sums[g][0] += x * x;
        sums[g][1] += y * y;
        sums[g][2] += x * y;
        counts[g] += 1.0;
    }
    (0..3)
        .map(|k| {
            let means: Vec<f64> = (0..3).map(|g| sums[g][k] / counts[g]).collect();
            let high = means.iter().copied().fold(f64::MIN, f64::max);
            let low = means.iter().copied().fold(f64::MAX, f64::min);
            (high - low).powi(2)
        })
        .sum()
}

/// Pairs swapped between groups while that evens out their second moments
// Point symmetry cancels a linear gradient in every group; even second moments keep the 12 : 17 : 12
// ratio under a curved one as well. The pass order is fixed, so the plan is the same on every run.
fn balance(offsets: &[(f64, f64)], mut groups: Vec<Group>) -> Vec<Group> {
    let mut spread = moment_spread(offsets, &groups);
    for _ in 0..MAX_BALANCE_PASSES {
        let mut improved = false;
        for i in 0..groups.len() {
            for j in i + 1..groups.len() {
                if groups[i] == groups[j] {
                    continue;
                }
                groups.swap(i, j);
                let trial = moment_spread(offsets, &groups);
                if trial < spread - 1e-12 {
                    spread = trial;
                    improved = true;
                } else {
                    groups.swap(i, j);
                }
            }
        }
        if !improved {
            break;
        }
    }
    groups
}

impl SiteMap {
    pub fn plan(units_outer: u32, units_centre: u32) -> Result<SiteMap, String> {
        let units = check_counts(units_outer, units_centre)?;
        let (inner_columns, inner_rows) = inner_grid(units);
        let dummies = inner_columns * inner_rows - units;
        if !dummies.is_multiple_of(2) {
            return Err(format!("site map: {dummies} inner dummies cannot sit in mirror pairs"));
        }
        let columns = inner_columns + 2;
        let rows = inner_rows + 2;
        let centre = (columns / 2, rows / 2);

        // Mirror pairs from the centre out
        let radius = |(column, row): (u32, u32)| {
            let dx = i64::from(column) - i64::from(centre.0);
            let dy = i64::from(row) - i64::from(centre.1);
            dx * dx + dy * dy
        };
        let mut pairs = Vec::new();
        for row in 1..rows - 1 {
            for column in 1..columns - 1 {
                if (row, column) < (rows - 1 - row, columns - 1 - column) {
                    pairs.push((column, row));
                }
            }
        }
        pairs.sort_by_key(|&(column, row)| (radius((column, row)), row, column));

        // Inner dummies take the outermost pairs, the corners of the inner grid first, where a unit would match worst.
        let unit_pairs = &pairs[..pairs.len() - dummies as usize / 2];

        // Groups on the pairs
        let totals = [units_outer / 2, (units_centre - 1) / 2, units_outer / 2];
        let offsets: Vec<(f64, f64)> = unit_pairs
            .iter()
            .map(|&(column, row)| (f64::from(column) - f64::from(centre.0), f64::from(row) - f64::from(centre.1)))
            .collect();
        let groups = balance(&offsets, interleave(totals));
        let mut owner = BTreeMap::from([(centre, Group::B)]);
        for (&(column, row), group) in unit_pairs.iter().zip(groups) {
            owner.insert((column, row), group);
            owner.insert((columns - 1 - column, rows - 1 - row), group);
        }

        // Loads spread along the sides of the ring, with its spare sites as one more class
        let sides = ring_sides(columns, rows);
        let counts = load_counts(units_outer, units_centre);
        let loads: u32 = counts.iter().sum();
        if loads as usize > sides.len() {
            return Err(format!("site map: {loads} loads do not fit the {} sites along the edge ring", sides.len()));
        }
        let mut classes = counts.to_vec();
        classes.push(sides.len() as u32 - loads);
        let mut load_pair = BTreeMap::new();
        for (&place, class) in sides.iter().zip(spread(&classes)) {
            if let Some(pair) = LOAD_PAIRS.get(class) {
                load_pair.insert(place, *pair);
            }
        }

        // Sites row by row
        let mut sites = Vec::new();
        for row in 0..rows {
            for column in 0..columns {
                let on_ring = column == 0 || row == 0 || column == columns - 1 || row == rows - 1;
                let group = owner.get(&(column, row)).copied();
                let load = load_pair.get(&(column, row)).copied();
                let (role, ties, phase_pair) = match (group, load) {
                    (Some(group), _) => (Role::Unit, Ties::unit(group), Some(group.phase_pair())),
                    (None, Some(pair)) => (Role::Load, Ties::load(pair), Some(pair)),
                    (None, None) if on_ring => (Role::EdgeDummy, Ties::dummy(), None),
                    (None, None) => (Role::InnerDummy, Ties::dummy(), None),
                };
                let phase_pair = phase_pair.map(|pair| pair.map(String::from));
                sites.push(Site { column, row, role, group, phase_pair, ties });
            }
        }

        let ratio = format!("{units_outer}:{units_centre}:{units_outer}");
        let map = SiteMap {
            about: format!("gm array sites planned by mako for groups A:B:C of {ratio} units"),
            columns,
            rows,
            units_outer,
            units_centre,
            sites,
        };
        map.check()?;
        Ok(map)
    }
}

// --------------------------------------------------------------------------------------------------
// Checking
// --------------------------------------------------------------------------------------------------

impl SiteMap {
    /// Every rule of the map, as read back from sizing.json
    pub fn check(&self) -> Result<(), String> {
        let units = check_counts(self.units_outer, self.units_centre)?;
        let (columns, rows) = (self.columns, self.rows);
        if columns.is_multiple_of(2) || rows.is_multiple_of(2) {
            return Err(format!("site map: the grid is {columns} x {rows}, where both sides must be odd"));
        }
        let (inner_columns, inner_rows) = inner_grid(units);
        if (columns, rows) != (inner_columns + 2, inner_rows + 2) {
            return Err(format!(
                "site map: the grid is {columns} x {rows}, where {units} units need {} x {} with the edge ring",
                inner_columns + 2,
                inner_rows + 2
            ));
        }

        // Each site alone
        let mut at = BTreeMap::new();
        for site in &self.sites {
            let (column, row) = (site.column, site.row);
            if column >= columns || row >= rows {
                return Err(format!("site map: {} lies outside the {columns} x {rows} grid", site.name()));
            }
            if at.insert((column, row), site).is_some() {
                return Err(format!("site map: site ({column}, {row}) is given twice"));
            }
            site.check(column == 0 || row == 0 || column == columns - 1 || row == rows - 1)?;
        }

        // Four neighbours of every unit
        for site in self.sites.iter().filter(|site| site.role == Role::Unit) {
            let (column, row) = (site.column, site.row);
            for neighbour in [(column - 1, row), (column + 1, row), (column, row - 1), (column, row + 1)] {
                if !at.contains_key(&neighbour) {
                    return Err(format!("site map: {} has no neighbour at {neighbour:?}", site.name()));
                }
            }
        }

        // Full grid
        for row in 0..rows {
            for column in 0..columns {
                if !at.contains_key(&(column, row)) {
                    return Err(format!("site map: the grid has no site at ({column}, {row})"));
                }
            }
        }

        // Units of each group
        for group in Group::ALL {
            let want = if group == Group::B { self.units_centre } else { self.units_outer };
            let have = self.sites.iter().filter(|site| site.group == Some(group)).count();
            if have != want as usize {
                return Err(format!("site map: group {group} has {have} units, not {want}"));
            }
        }
        // Loads of each pair
        for (pair, want) in LOAD_PAIRS.iter().zip(load_counts(self.units_outer, self.units_centre)) {
            let on_pair = |site: &&Site| site.role == Role::Load && site.phase_pair.as_ref().is_some_and(|have| have == pair);
            let have = self.sites.iter().filter(on_pair).count();
            if have != want as usize {
                return Err(format!("site map: pair {} {} has {have} loads, not {want}", pair[0], pair[1]));
            }
        }

        let centre = at[&(columns / 2, rows / 2)];
        if centre.group != Some(Group::B) {
            return Err(format!("site map: {} holds the centre, not group B", centre.name()));
        }

        // Point symmetry
        for site in self.sites.iter().filter(|site| !matches!(site.role, Role::EdgeDummy | Role::Load)) {
            let mirror = at[&(columns - 1 - site.column, rows - 1 - site.row)];
            if (mirror.role, mirror.group) != (site.role, site.group) {
                return Err(match site.group {
                    Some(group) => format!("site map: {} has no mirror in group {group}", site.name()),
                    None => format!("site map: {} has no mirror inner dummy", site.name()),
                });
            }
        }
        Ok(())
    }
}

// --------------------------------------------------------------------------------------------------
// Netlist
// --------------------------------------------------------------------------------------------------

/// The array's subcircuit: a gm_unit on each unit site, a gm_load on each load site and a gm_dummy,
/// tied to vdd inside, on each dummy site
pub fn array_subckt(map: &SiteMap) -> String {
    let mut out = format!(".subckt {ARRAY_CELL} {}\n", ARRAY_PORTS.join(" "));
    for site in &map.sites {
        match site.role {
            Role::Unit => writeln!(out, "{} {} {UNIT_CELL}", site.instance(), site.ties.nets().join(" ")).unwrap(),
            Role::Load => writeln!(out, "{} {} {LOAD_CELL}", site.instance(), site.ties.load_nets().join(" ")).unwrap(),
            Role::InnerDummy | Role::EdgeDummy => writeln!(out, "{} {} {DUMMY_CELL}", site.instance(), site.ties.vdd).unwrap(),
        }
    }
    writeln!(out, ".ends {ARRAY_CELL}").unwrap();
    out
}

#[cfg(test)]
mod tests {
    use std::path::{Path, PathBuf};

    use super::*;
    use crate::files;

    // small.json is written by write_small_case below (cargo test write_small_case -- --ignored), and the
    // other cases are copies of it broken in one way each, as their "about" lines say.
    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/site_map").join(name)
    }

    fn read_case(name: &str) -> Result<SiteMap, String> {
        let path = case(name);
        let text = files::read_text(&path)?;
        let map: SiteMap =
            serde_json::from_str(&text).map_err(|error| format!("{}: not a site map ({error})", path.display()))?;
        map.check()?;
        Ok(map)
    }

    fn small_text() -> String {
        serde_json::to_string_pretty(&SiteMap::plan(2, 3).unwrap()).unwrap() + "\n"
    }

    fn count(map: &SiteMap, role: Role) -> usize {
        map.sites.iter().filter(|site| site.role == role).count()
    }

    fn site(map: &SiteMap, column: u32, row: u32) -> &Site {
        map.sites.iter().find(|site| (site.column, site.row) == (column, row)).unwrap()
    }

    #[test]
    #[ignore]
    fn write_small_case() {
        std::fs::write(case("small.json"), small_text()).unwrap();
    }

    // Cases

    #[test]
    fn the_small_case_passes_and_is_what_the_planner_writes() {
        let map = read_case("small.json").unwrap();
        assert_eq!((map.columns, map.rows, map.sites.len()), (5, 5, 25));
        assert_eq!((count(&map, Role::InnerDummy), count(&map, Role::EdgeDummy), count(&map, Role::Load)), (2, 11, 5));
        assert_eq!(std::fs::read_to_string(case("small.json")).unwrap(), small_text());
    }

    #[test]
    fn a_missing_edge_dummy_fails() {
        let error = read_case("edge_dummy_removed.json").unwrap_err();
        assert_eq!(error, "site map: site (1, 2) of group C has no neighbour at (0, 2)");
    }

    #[test]
    fn a_unit_moved_by_one_site_fails() {
        let error = read_case("group_moved.json").unwrap_err();
        assert_eq!(error, "site map: site (1, 1) of group A has no mirror in group A");
    }

    #[test]
    fn a_garbled_or_missing_file_fails() {
        let error = read_case("garbled.json").unwrap_err();
        assert!(error.starts_with(&format!("{}: not a site map (EOF", case("garbled.json").display())), "{error}");
        let error = read_case("no_such_map.json").unwrap_err();
        assert_eq!(error, format!("cannot read {}: no such file", case("no_such_map.json").display()));
    }

    // Planning

    #[test]
    fn the_12_17_12_array_fills_9_by_5_inside_its_ring() {
        let map = SiteMap::plan(12, 17).unwrap();
        assert_eq!((map.columns - 2, map.rows - 2), (9, 5));
        assert_eq!(map.sites.len(), 77);
        assert_eq!((count(&map, Role::EdgeDummy), count(&map, Role::InnerDummy), count(&map, Role::Load)), (5, 4, 27));
        for corner in [(0, 0), (10, 0), (0, 6), (10, 6)] {
            assert_eq!(site(&map, corner.0, corner.1).role, Role::EdgeDummy);
        }
        assert_eq!(site(&map, 5, 3).group, Some(Group::B));
        for corner in [(1, 1), (9, 1), (1, 5), (9, 5)] {
            assert_eq!(site(&map, corner.0, corner.1).role, Role::InnerDummy);
        }
    }

    #[test]
    fn every_centroid_lies_on_the_centre() {
        let map = SiteMap::plan(12, 17).unwrap();
        let owners = [Some(Group::A), Some(Group::B), Some(Group::C), None];
        for owner in owners {
            let own = map.sites.iter().filter(|site| site.group == owner);
            let offsets = own.map(|site| (2 * site.column as i64 - 10, 2 * site.row as i64 - 6));
            assert_eq!(offsets.fold((0, 0), |(x, y), (dx, dy)| (x + dx, y + dy)), (0, 0), "{owner:?}");
        }
    }

    #[test]
    fn the_group_furthest_behind_its_share_goes_next_whichever_group_is_larger() {
        use Group::{A, B, C};
        assert_eq!(interleave([1, 3, 1]), [A, B, C, B, B]);
        assert_eq!(interleave([3, 1, 3]), [A, B, C, A, C, A, C]);
        assert_eq!(interleave([2, 0, 2]), [A, C, A, C]);
    }

    #[test]
    fn the_moment_spread_is_the_same_whichever_group_is_further_out() {
        // Means of x2: A 1, B 0 (the centre alone), C 9, so the spread is 9 squared
        let offsets = [(1.0, 0.0), (3.0, 0.0)];
        assert_eq!(moment_spread(&offsets, &[Group::A, Group::C]), 81.0);
        assert_eq!(moment_spread(&offsets, &[Group::C, Group::A]), 81.0);
    }

    #[test]
    fn the_12_17_12_groups_share_their_second_moments() {
        let map = SiteMap::plan(12, 17).unwrap();
        let (x, y) = (f64::from(map.columns / 2), f64::from(map.rows / 2));
        let mut means = Vec::new();
        for group in Group::ALL {
            let sites: Vec<&Site> = map.sites.iter().filter(|site| site.group == Some(group)).collect();
            let mean = |f: &dyn Fn(f64, f64) -> f64| {
                sites.iter().map(|site| f(f64::from(site.column) - x, f64::from(site.row) - y)).sum::<f64>() / sites.len() as f64
            };
            means.push([mean(&|dx, _| dx * dx), mean(&|_, dy| dy * dy), mean(&|dx, dy| dx * dy)]);
        }
        // The swap search stops in a local minimum: x2 spreads 0.22, y2 0.07 and xy 0.33 site steps squared
        for (k, bound) in [(0, 0.25), (1, 0.1), (2, 0.35)] {
            let values: Vec<f64> = means.iter().map(|moments| moments[k]).collect();
            let spread = values.iter().copied().fold(f64::MIN, f64::max) - values.iter().copied().fold(f64::MAX, f64::min);
            assert!(spread <= bound, "moment {k}: {means:?}");
        }
    }

    #[test]
    fn the_grid_grows_one_unit_past_a_full_grid() {
        let shape = inner_grid;
        assert_eq!(shape(5), (3, 3));
        assert_eq!(shape(7), (3, 3));
        assert_eq!(shape(9), (3, 3));
        assert_eq!(shape(11), (5, 3));
        assert_eq!(shape(45), (9, 5));
        assert_eq!(shape(47), (11, 5));
    }

    #[test]
    fn counts_past_each_limit_fail() {
        assert_eq!(SiteMap::plan(0, 3).unwrap_err(), "site map: units_outer is 0");
        assert!(SiteMap::plan(3, 3).unwrap_err().contains("units_outer 3 is odd"));
        assert!(SiteMap::plan(2, 0).unwrap_err().contains("units_centre 0 is even"));
        assert!(SiteMap::plan(2, 4).unwrap_err().contains("units_centre 4 is even"));
        assert_eq!(check_counts(340, 343), Ok(1023));
        assert_eq!(SiteMap::plan(340, 345).unwrap_err(), "site map: 1025 units is more than 1023");
        assert!(SiteMap::plan(u32::MAX - 1, u32::MAX).unwrap_err().contains("is more than 1023"));
    }

    // Checking

    /// Small map changed in one way, then checked
    fn fails(change: impl Fn(&mut SiteMap), want: &str) {
        let mut map = SiteMap::plan(2, 3).unwrap();
        change(&mut map);
        assert_eq!(map.check().unwrap_err(), format!("site map: {want}"));
    }

    #[test]
    fn a_grid_of_the_wrong_size_fails() {
        fails(|map| map.columns = 6, "the grid is 6 x 5, where both sides must be odd");
        fails(|map| map.rows = 7, "the grid is 5 x 7, where 7 units need 5 x 5 with the edge ring");
    }

    #[test]
    fn a_site_twice_outside_or_missing_fails() {
        fails(|map| map.sites[1].column = 0, "site (0, 0) is given twice");
        fails(|map| map.sites[24].row = 5, "edge dummy (4, 5) lies outside the 5 x 5 grid");
        fails(|map| drop(map.sites.remove(0)), "the grid has no site at (0, 0)");
    }

    #[test]
    fn a_unit_on_the_ring_or_an_edge_dummy_inside_fails() {
        let centre_to_corner = |map: &mut SiteMap| map.sites[0] = Site { column: 0, row: 0, ..map.sites[12].clone() };
        fails(centre_to_corner, "site (0, 0) of group B lies on the edge ring");
        fails(|map| map.sites[16].role = Role::EdgeDummy, "edge dummy (1, 3) lies inside the edge ring");
    }

    #[test]
    fn wrong_groups_phase_pairs_and_ties_fail() {
        let pair = |inp: &str, inn: &str| Some([inp.to_string(), inn.to_string()]);
        fails(|map| map.sites[12].group = None, "unit (2, 2) has no group");
        fails(|map| map.sites[16].group = Some(Group::A), "inner dummy (1, 3) is in group A");
        fails(|map| map.sites[16].phase_pair = pair("bb1", "bb5"), "inner dummy (1, 3) has a phase pair");
        fails(|map| map.sites[12].phase_pair = pair("bb4", "bb0"), "site (2, 2) of group B is not on phase pair bb0 bb4");
        fails(|map| map.sites[12].ties.inn = "bb0".into(), "site (2, 2) of group B ties inn to bb0, not bb4");
        fails(|map| map.sites[0].ties.vb = "vb".into(), "edge dummy (0, 0) ties vb to vb, not vdd");
    }

    #[test]
    fn wrong_counts_an_off_centre_b_or_a_lone_dummy_fail() {
        let group = |map: &mut SiteMap, index: usize, group: Group| {
            map.sites[index].group = Some(group);
            map.sites[index].phase_pair = Some(group.phase_pair().map(String::from));
            map.sites[index].ties = Ties::unit(group);
        };
        let more_a = |map: &mut SiteMap| {
            map.sites[16].role = Role::Unit;
            group(map, 16, Group::A);
        };
        fails(more_a, "group A has 3 units, not 2");

        let a_on_centre = |map: &mut SiteMap| {
            group(map, 12, Group::A);
            group(map, 7, Group::B);
        };
        fails(a_on_centre, "site (2, 2) of group A holds the centre, not group B");

        // Unit (1, 2) and inner dummy (1, 3) trade places
        let traded = |map: &mut SiteMap| {
            map.sites[16] = Site { column: 1, row: 3, ..map.sites[11].clone() };
            map.sites[11] = Site { column: 1, row: 2, ..map.sites[8].clone() };
        };
        fails(traded, "inner dummy (3, 1) has no mirror inner dummy");
    }

    // Netlist

    #[test]
    fn the_subcircuit_wires_units_on_their_pair_and_dummies_to_vdd() {
        let text = array_subckt(&SiteMap::plan(2, 3).unwrap());
        assert!(text.starts_with(".subckt hr_gm_array bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 outp outn vb vdd\n"));
        assert!(text.contains("\nXSITE_2_2 bb0 bb4 outp outn tail_b vb vdd gm_unit\n"));
        assert!(text.contains("\nXSITE_2_1 bb1 bb5 outp outn tail_a vb vdd gm_unit\n"));
        assert!(text.contains("\nXSITE_3_4 bb2 bb6 vdd gm_load\n"));
        assert!(text.contains("\nXSITE_0_0 vdd gm_dummy\n"));
        assert_eq!(text.lines().filter(|line| line.ends_with(" gm_load")).count(), 5);
        assert_eq!(text.lines().filter(|line| line.ends_with(" gm_dummy")).count(), 13);
        assert!(text.ends_with("\n.ends hr_gm_array\n"));
    }
}
