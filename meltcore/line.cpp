#include "meltcore.h"

#include <algorithm>
#include <cmath>

namespace meltcore {

// a uniform two-wire RC line with far-end load admittances, from its
// per-unit-length R (series) and C (Maxwell) matrices: waves of the modes of
// Z Y with every exponential decaying, V(x) = P (e^(-G x) a + e^(G (x - L)) b)
// and I(x) = Q (e^(-G x) a - e^(G (x - L)) b), Q = Z^-1 P G; the far end gives
// b = K a and the near end a from V(0).  Rows: Y_in (n rows), then the
// current of the first wire at each position over V(0), then the voltage of
// the first wire's far end over V(0)
Matrix line_response(const Real &resistance, const Real &capacitance, const RealVector &loads, double length,
                     const std::vector<double> &positions, double frequency)
{
    Eigen::Index n = resistance.rows();
    Complex s(0.0, 2 * pi * frequency);
    Matrix z = resistance.cast<Complex>();
    Matrix y = s * capacitance.cast<Complex>();
    Matrix load = (s * loads.cast<Complex>()).asDiagonal();
    Eigen::ComplexEigenSolver<Matrix> solver(z * y, true);
    if (solver.info() != Eigen::Success) {
        fail("the modes of Z Y at " + number(frequency) + " Hz did not converge");
    }
    Vector gamma = solver.eigenvalues().cwiseSqrt();
    for (Eigen::Index k = 0; k < n; k++) {
        if (gamma(k).real() < 0) {
            gamma(k) = -gamma(k);
        }
    }
    Matrix p = solver.eigenvectors();
    Matrix q = factor(z, "Z").solve(p * gamma.asDiagonal());
    auto decay = [&](double x) { return Vector((-gamma * x).array().exp()).asDiagonal().toDenseMatrix(); };
    Matrix far = decay(length);
    Matrix k = factor(q + load * p, "the far-end match at " + number(frequency) + " Hz").solve((q - load * p) * far);
    Matrix identity = Matrix::Identity(n, n);
    Eigen::PartialPivLU<Matrix> near = factor(p * (identity + far * k), "the near-end wave at " + number(frequency) + " Hz");
    Matrix result(n + positions.size() + 1, n);
    result.topRows(n) = q * (identity - far * k) * near.solve(identity);
    for (std::size_t index = 0; index < positions.size(); index++) {
        double x = positions[index];
        Matrix current = q * (decay(x) - decay(length - x) * k) * near.solve(identity);
        result.row(n + index) = current.row(0);
    }
    Matrix voltage = p * (far + k) * near.solve(identity);
    result.row(n + positions.size()) = voltage.row(0);
    return result;
}

// the surrogate transient

namespace {

// the cell of a sorted grid that holds x, the first or last past the ends
std::size_t cell_of(const std::vector<double> &grid, double x)
{
    std::size_t index = std::upper_bound(grid.begin(), grid.end(), x) - grid.begin();
    if (index == 0) {
        return 0;
    }
    return std::min(index - 1, grid.size() - 2);
}

// cell_of, trying first the cell found last
inline std::size_t cell_from(const std::vector<double> &grid, double x, std::size_t &cell)
{
    std::size_t last = grid.size() - 2;
    if ((cell == 0 || grid[cell] <= x) && (cell == last || x < grid[cell + 1])) {
        return cell;
    }
    cell = cell_of(grid, x);
    return cell;
}

// a sampled value, linear between time points
double value_at(const std::vector<double> &times, const std::vector<double> &values, double t)
{
    std::size_t index = std::upper_bound(times.begin(), times.end(), t) - times.begin();
    if (index == 0) {
        return values.front();
    }
    if (index >= times.size()) {
        return values.back();
    }
    double share = (t - times[index - 1]) / (times[index] - times[index - 1]);
    return values[index - 1] + share * (values[index] - values[index - 1]);
}

// the currents of one stage into the nodes it feeds, and their slopes.  The
// corners of the cell are blended one axis at a time from the last; the
// difference across an axis is its slope, which the axes still to come
// blend as they blend the value.  Entry c of work holds the value of corner
// c, then its slopes
template <int count, bool sloped>
void stage_currents(const Stage &stage, const double *voltages, double *currents, double *slopes, std::size_t width,
                    std::size_t *cells)
{
    const std::size_t corners = std::size_t(1) << count;
    double shares[count], spans[count];
    std::size_t strides[count];
    std::size_t stride = 1, base = 0;
#pragma GCC unroll 6
    for (int k = count - 1; k >= 0; k--) {
        const std::vector<double> &grid = stage.grids[k];
        double x = voltages[stage.axes[k]];
        std::size_t i = cells != nullptr ? cell_from(grid, x, cells[k]) : cell_of(grid, x);
        spans[k] = grid[i + 1] - grid[i];
        shares[k] = (x - grid[i]) / (grid[i + 1] - grid[i]);
        strides[k] = stride;
        base += i * stride;
        stride *= grid.size();
    }

    // corner offsets, the first axis in the highest bit
    std::size_t offsets[corners];
    offsets[0] = base;
#pragma GCC unroll 6
    for (int k = 0; k < count; k++) {
#pragma GCC unroll 32
        for (int c = (1 << k) - 1; c >= 0; c--) {
            offsets[2 * c + 1] = offsets[c] + strides[k];
            offsets[2 * c] = offsets[c];
        }
    }

    const int entry = count + 1;
    double work[corners * entry];
    for (std::size_t f = 0; f < stage.fed.size(); f++) {
        const double *table = stage.tables[f].data();
#pragma GCC unroll 64
        for (std::size_t c = 0; c < corners; c++) {
            work[c * entry] = table[offsets[c]];
        }
        std::size_t size = corners;
#pragma GCC unroll 6
        for (int k = count - 1; k >= 0; k--) {
            size /= 2;
            double u = shares[k];
#pragma GCC unroll 32
            for (std::size_t i = 0; i < size; i++) {
                const double *a = &work[2 * i * entry], *b = &work[(2 * i + 1) * entry];
                double *out = &work[i * entry];
                double value = (1 - u) * a[0] + u * b[0];
                double across = b[0] - a[0];
                if (sloped) {
#pragma GCC unroll 6
                    for (int j = k + 1; j < count; j++) {
                        out[1 + j] = (1 - u) * a[1 + j] + u * b[1 + j];
                    }
                    out[1 + k] = across;
                }
                out[0] = value;
            }
        }
        std::size_t node = stage.fed[f];
        currents[node] += work[0];
        if (sloped) {
#pragma GCC unroll 6
            for (int k = 0; k < count; k++) {
                slopes[node * width + stage.axes[k]] += work[1 + k] / spans[k];
            }
        }
    }
}

template <int count>
void stage_currents(const Stage &stage, const double *voltages, double *currents, double *slopes, std::size_t width,
                    std::size_t *cells)
{
    if (slopes != nullptr) {
        stage_currents<count, true>(stage, voltages, currents, slopes, width, cells);
    } else {
        stage_currents<count, false>(stage, voltages, currents, slopes, width, cells);
    }
}

}

namespace {

// one stage's tables through the interpolation of its axis count
void stage_sum(const Stage &stage, const double *voltages, double *sums, double *slopes, std::size_t width,
               std::size_t *hint)
{
    switch (stage.axes.size()) {
    case 1:
        stage_currents<1>(stage, voltages, sums, slopes, width, hint);
        break;
    case 2:
        stage_currents<2>(stage, voltages, sums, slopes, width, hint);
        break;
    case 3:
        stage_currents<3>(stage, voltages, sums, slopes, width, hint);
        break;
    case 4:
        stage_currents<4>(stage, voltages, sums, slopes, width, hint);
        break;
    case 5:
        stage_currents<5>(stage, voltages, sums, slopes, width, hint);
        break;
    case 6:
        stage_currents<6>(stage, voltages, sums, slopes, width, hint);
        break;
    default:
        fail("a stage of " + std::to_string(stage.axes.size()) + " axes, not 1 to " + std::to_string(most_axes));
    }
}

}

void driver_currents(const DriverModel &model, const double *voltages, double *currents, double *slopes,
                     std::size_t *cells)
{
    std::size_t width = model.pins.size() + model.nodes.size();
    for (std::size_t m = 0; m < model.nodes.size(); m++) {
        currents[m] = 0.0;
    }
    if (slopes != nullptr) {
        for (std::size_t k = 0; k < model.nodes.size() * width; k++) {
            slopes[k] = 0.0;
        }
    }
    for (const Stage &stage : model.stages) {
        std::size_t *hint = cells;
        if (cells != nullptr) {
            cells += most_axes;
        }
        stage_sum(stage, voltages, currents, slopes, width, hint);
    }
}

void tabled_currents(const DriverModel &model, const double *voltages, const double *rates, double *currents,
                     double *couplings, std::size_t *cells)
{
    std::size_t count = model.nodes.size();
    std::size_t width = model.pins.size() + count;
    for (std::size_t m = 0; m < count; m++) {
        currents[m] = 0.0;
    }
    if (couplings != nullptr) {
        for (std::size_t k = 0; k < count * width; k++) {
            couplings[k] = 0.0;
        }
    }

    // each table into a slot of its own, then weighted by the rate of its voltage
    thread_local std::vector<double> value;
    if (value.size() < count * width) {
        value.assign(count * width, 0.0);
    }
    for (const Stage &stage : model.tabled) {
        std::size_t *hint = cells;
        if (cells != nullptr) {
            cells += most_axes;
        }
        stage_sum(stage, voltages, value.data(), nullptr, width, hint);
        for (int slot : stage.fed) {
            std::size_t node = slot / width;
            std::size_t through = slot % width;
            currents[node] += value[slot] * rates[through];
            if (couplings != nullptr) {
                couplings[node * width + through] += value[slot];
            }
            value[slot] = 0.0;
        }
    }
}

Waveform waveform_figures(const std::vector<double> &times, const std::vector<double> &current, double from, double to)
{
    if (times.size() != current.size() || times.size() < 2) {
        fail(std::to_string(times.size()) + " time points for " + std::to_string(current.size()) + " currents");
    }
    if (!(to > from) || from < times.front() || to > times.back()) {
        fail("the window " + number(from) + " to " + number(to) + " s does not lie within the time points");
    }
    Waveform result;
    double square = 0.0;
    for (std::size_t n = 1; n < times.size(); n++) {
        double h = times[n] - times[n - 1];
        if (!(h > 0)) {
            fail("the time points are not ascending at " + number(times[n]) + " s");
        }
        double start = std::max(times[n - 1], from), stop = std::min(times[n], to);
        if (!(stop > start)) {
            continue;
        }
        double slope = (current[n] - current[n - 1]) / h;
        double a = current[n - 1] + slope * (start - times[n - 1]);
        double b = current[n - 1] + slope * (stop - times[n - 1]);
        double span = stop - start;
        square += span * (a * a + a * b + b * b) / 3.0;
        result.peak = std::max(result.peak, std::max(std::abs(a), std::abs(b)));
        if (a >= 0 && b >= 0) {
            result.forward += span * (a + b) / 2.0;
        } else if (a <= 0 && b <= 0) {
            result.backward -= span * (a + b) / 2.0;
        } else {
            double cross = span * a / (a - b);
            double first = cross * a / 2.0, second = (span - cross) * b / 2.0;
            if (a > 0) {
                result.forward += first;
                result.backward -= second;
            } else {
                result.backward -= first;
                result.forward += second;
            }
        }
    }
    result.rms = std::sqrt(square / (to - from));
    return result;
}

namespace {

// a driver inside the surrogate: the unknown of each of its nodes, its
// voltages and rates (pins, then nodes), its currents and slopes, the
// branches and total capacitance of each node, the cell of each stage
// axis found last, and what its capacitance tables draw
struct Drive {
    const Driver *driver = nullptr;
    const DriverModel *model = nullptr;
    std::size_t pins = 0;
    std::size_t width = 0;
    std::vector<Eigen::Index> unknowns;
    std::vector<double> voltages;
    std::vector<double> rates;
    std::vector<double> currents;
    std::vector<double> slopes;
    std::vector<std::vector<std::pair<int, double>>> links;
    std::vector<double> totals;
    std::vector<std::pair<double, double>> ranges;
    std::vector<double> pins_before;
    std::vector<std::size_t> cells;
    bool tabled = false;
    std::vector<double> drawn;
    std::vector<double> couplings;
    std::vector<std::size_t> tabled_cells;
};

Drive drive_of(const Driver &driver, Eigen::Index &unknowns, Eigen::Index output)
{
    Drive drive;
    const DriverModel &model = *driver.model;
    std::size_t count = model.nodes.size();
    drive.driver = &driver;
    drive.model = &model;
    drive.pins = model.pins.size();
    drive.width = drive.pins + count;
    drive.voltages.assign(drive.width, 0.0);
    drive.rates.assign(drive.width, 0.0);
    drive.currents.assign(count, 0.0);
    drive.slopes.assign(count * drive.width, 0.0);
    drive.links.resize(count);
    drive.totals.assign(count, 0.0);
    int pins = int(drive.pins);
    for (const Branch &branch : model.branches) {
        if (branch.first >= pins) {
            drive.links[branch.first - pins].push_back({branch.second, branch.capacitance});
            drive.totals[branch.first - pins] += branch.capacitance;
        }
        if (branch.second >= pins && !branch.one_sided) {
            drive.links[branch.second - pins].push_back({branch.first, branch.capacitance});
            drive.totals[branch.second - pins] += branch.capacitance;
        }
    }

    // the widest grid of each pin and node, over which the operating point searches
    drive.ranges.assign(drive.width, {0.0, 0.0});
    std::vector<double> widths(drive.width, -1.0);
    for (const Stage &stage : model.stages) {
        for (std::size_t k = 0; k < stage.axes.size(); k++) {
            int axis = stage.axes[k];
            const std::vector<double> &grid = stage.grids[k];
            if (grid.back() - grid.front() > widths[axis]) {
                widths[axis] = grid.back() - grid.front();
                drive.ranges[axis] = {grid.front(), grid.back()};
            }
        }
    }

    drive.unknowns.push_back(output);
    for (std::size_t m = 1; m < count; m++) {
        drive.unknowns.push_back(unknowns++);
    }
    drive.pins_before.assign(drive.pins, 0.0);
    for (std::size_t p = 0; p < drive.pins; p++) {
        drive.pins_before[p] = driver.waves[p][0];
    }
    drive.cells.assign(model.stages.size() * most_axes, 0);
    drive.tabled = !model.tabled.empty();
    if (drive.tabled) {
        drive.drawn.assign(count, 0.0);
        drive.couplings.assign(count * drive.width, 0.0);
        drive.tabled_cells.assign(model.tabled.size() * most_axes, 0);
    }
    return drive;
}

// pins at time point n, nodes from the unknowns
void load(Drive &drive, std::size_t n, const RealVector &unknowns)
{
    for (std::size_t p = 0; p < drive.pins; p++) {
        drive.voltages[p] = drive.driver->waves[p][n];
    }
    for (std::size_t m = 0; m < drive.unknowns.size(); m++) {
        drive.voltages[drive.pins + m] = unknowns(drive.unknowns[m]);
    }
}

void evaluate(Drive &drive, bool slopes)
{
    driver_currents(*drive.model, drive.voltages.data(), drive.currents.data(), slopes ? drive.slopes.data() : nullptr,
                    drive.cells.data());
}

// what the capacitance tables draw at the voltages and rates loaded, and
// their capacitances; Newton takes the capacitances alone and leaves out how
// they change with the voltages, because a table's slopes over every axis
// cost more than the rest of the step, and the balance it converges to is
// the same
void draw(Drive &drive)
{
    tabled_currents(*drive.model, drive.voltages.data(), drive.rates.data(), drive.drawn.data(),
                    drive.couplings.data(), drive.tabled_cells.data());
}

// a driver of one pin and one node over one stage of axes {pin, output}, the
// shape of the table form
struct Simple {
    const std::vector<double> *gates = nullptr;
    const std::vector<double> *outputs = nullptr;
    const double *table = nullptr;
    const double *through_gate = nullptr;
    const double *through_output = nullptr;
    const std::vector<double> *wave = nullptr;
    const std::vector<std::pair<int, double>> *links = nullptr;
    double total = 0.0;
    double gate_before = 0.0;
    std::size_t gate_cell = 0;
    std::size_t output_cell = 0;
};

// or with two capacitance tables of the output on the grids of its current,
// one through the pin and one through the output, as the table form gives
// them
bool simple(const DriverModel &model)
{
    if (model.pins.size() != 1 || model.nodes.size() != 1 || model.stages.size() != 1) {
        return false;
    }
    const Stage &stage = model.stages[0];
    if (!model.tabled.empty()) {
        const Stage &table = model.tabled[0];
        std::vector<int> slots = table.fed;
        std::sort(slots.begin(), slots.end());
        if (model.tabled.size() != 1 || table.axes != stage.axes || table.grids != stage.grids
            || slots != std::vector<int>{0, 1}) {
            return false;
        }
    }
    return stage.axes == std::vector<int>{0, 1} && stage.fed == std::vector<int>{0};
}

Simple simple_of(const Drive &drive)
{
    const Stage &stage = drive.model->stages[0];
    Simple driver;
    driver.gates = &stage.grids[0];
    driver.outputs = &stage.grids[1];
    driver.table = stage.tables[0].data();
    for (const Stage &table : drive.model->tabled) {
        for (std::size_t f = 0; f < table.fed.size(); f++) {
            (table.fed[f] == 0 ? driver.through_gate : driver.through_output) = table.tables[f].data();
        }
    }
    driver.wave = &drive.driver->waves[0];
    driver.links = &drive.links[0];
    driver.total = drive.totals[0];
    driver.gate_before = drive.pins_before[0];
    return driver;
}

// the current into the output and its slope over the output, in the order
// of operations of stage_currents<2>.  The sums start from zero as in
// driver_currents, which turns -0 into +0, so the figures keep every bit
std::pair<double, double> simple_value(Simple &driver, const double *table, double gate, double output)
{
    const std::vector<double> &gates = *driver.gates;
    const std::vector<double> &outputs = *driver.outputs;
    std::size_t i = cell_from(gates, gate, driver.gate_cell);
    std::size_t j = cell_from(outputs, output, driver.output_cell);
    double g0 = gates[i], g1 = gates[i + 1];
    double o0 = outputs[j], o1 = outputs[j + 1];
    double u = (gate - g0) / (g1 - g0);
    double w = (output - o0) / (o1 - o0);
    const double *corner = table + i * outputs.size() + j;
    double a = corner[0], b = corner[1];
    double c = corner[outputs.size()], d = corner[outputs.size() + 1];
    double value = (1 - u) * ((1 - w) * a + w * b) + u * ((1 - w) * c + w * d);
    double slope = ((1 - u) * (b - a) + u * (d - c)) / (o1 - o0);
    return {0.0 + value, 0.0 + slope};
}

std::pair<double, double> simple_current(Simple &driver, double gate, double output)
{
    return simple_value(driver, driver.table, gate, output);
}

// LU with partial pivoting, and its solve, in the order of operations of
// Eigen's PartialPivLU on a matrix of dynamic size, so the figures keep
// every bit.  Eigen solves each triangle in panels of eight columns and
// blocks the columns past the first panel, so from nine unknowns on Eigen
// is called itself
const int panel = 8;

struct Factors {
    int size = 0;
    double lu[panel][panel];
    int swaps[panel];

    void compute(const Real &matrix)
    {
        size = int(matrix.rows());
        for (int i = 0; i < size; i++) {
            for (int j = 0; j < size; j++) {
                lu[i][j] = matrix(i, j);
            }
        }
        for (int k = 0; k < size; k++) {
            int best = k;
            double biggest = std::abs(lu[k][k]);
            for (int i = k + 1; i < size; i++) {
                if (std::abs(lu[i][k]) > biggest) {
                    biggest = std::abs(lu[i][k]);
                    best = i;
                }
            }
            swaps[k] = best;
            if (biggest != 0) {
                if (best != k) {
                    for (int j = 0; j < size; j++) {
                        std::swap(lu[k][j], lu[best][j]);
                    }
                }
                for (int i = k + 1; i < size; i++) {
                    lu[i][k] /= lu[k][k];
                }
            }
            for (int j = k + 1; j < size; j++) {
                for (int i = k + 1; i < size; i++) {
                    lu[i][j] -= lu[k][j] * lu[i][k];
                }
            }
        }
    }

    void solve(double *x) const
    {
        for (int k = 0; k < size; k++) {
            std::swap(x[k], x[swaps[k]]);
        }
        for (int i = 0; i < size; i++) {
            if (x[i] != 0) {
                for (int j = i + 1; j < size; j++) {
                    x[j] -= x[i] * lu[j][i];
                }
            }
        }
        for (int i = size - 1; i >= 0; i--) {
            if (x[i] != 0) {
                x[i] /= lu[i][i];
                for (int j = 0; j < i; j++) {
                    x[j] -= x[i] * lu[j][i];
                }
            }
        }
    }
};

struct Step {
    std::size_t n = 0;
    double h = 0.0;
    double a0 = 1.0, a1 = -1.0, a2 = 0.0;
};

// Newton on the two near ends alone for two simple drivers, in the
// arithmetic of the general step
int simple_newton(Simple (&pair)[2], const Step &step, const std::vector<double> &times, const Eigen::Matrix2d &g,
                  const Eigen::Vector2d &c, const Eigen::Vector2d &v, const Eigen::Vector2d &v_before,
                  Eigen::Vector2d &next)
{
    auto [n, h, a0, a1, a2] = step;
    double gates[2], gate_rates[2];
    for (int k = 0; k < 2; k++) {
        const std::vector<double> &wave = *pair[k].wave;
        gates[k] = wave[n];
        gate_rates[k] = (a0 * wave[n] + a1 * wave[n - 1] + a2 * pair[k].gate_before) / h;
    }
    next = v;
    for (int iteration = 0;; iteration++) {
        Eigen::Vector2d residual;
        Eigen::Matrix2d jacobian = -g;
        for (int k = 0; k < 2; k++) {
            auto [current, slope] = simple_current(pair[k], gates[k], next(k));
            double rate = (a0 * next(k) + a1 * v(k) + a2 * v_before(k)) / h;
            double capacitive = 0.0;
            for (auto [end, capacitance] : *pair[k].links) {
                capacitive += capacitance * ((end < 0 ? 0.0 : gate_rates[k]) - rate);
            }
            double flowing = current + capacitive;
            double by_output = 0.0;
            if (pair[k].through_gate != nullptr) {
                double by_gate = simple_value(pair[k], pair[k].through_gate, gates[k], next(k)).first;
                by_output = simple_value(pair[k], pair[k].through_output, gates[k], next(k)).first;
                flowing -= by_gate * gate_rates[k] + by_output * rate;
            }
            residual(k) = flowing - (g.row(k) * next)(0) - c(k);
            jacobian(k, k) += slope - pair[k].total * (a0 / h);
            if (pair[k].through_gate != nullptr) {
                jacobian(k, k) -= by_output * (a0 / h);
            }
        }
        if (!(std::abs(jacobian.determinant()) > 0)) {
            fail("the near-end Jacobian is singular at " + number(times[n]) + " s");
        }
        Eigen::Vector2d change = jacobian.inverse() * (-residual);
        next += change;
        if (change.cwiseAbs().maxCoeff() < 1e-9) {
            return iteration;
        }
        if (iteration >= 50) {
            fail("the near-end voltages did not converge at " + number(times[n]) + " s");
        }
    }
}

}

// both drivers into the near ends of the fitted network, then each row's
// current, with its figures over [from, to]; the unknowns are the near ends,
// then the internal nodes of the victim's driver and of the neighbour's
Figures surrogate(const Network &network, const Network &observer, const std::vector<Driver> &drivers,
                  const std::vector<double> &times, double from, double to, bool keep, int sweeps,
                  const std::vector<bool> &restart)
{
    const int nodes = 2;
    Eigen::Index rows = network.constant.rows();
    std::size_t poles = network.poles.size();
    std::size_t steps = times.size();

    auto rational_at_zero = [&]() {
        Matrix value = network.constant.cast<Complex>();
        for (std::size_t j = 0; j < poles; j++) {
            value -= network.residues[j] / network.poles[j];
        }
        return Real(value.real());
    };

    Eigen::Index unknowns = nodes;
    std::vector<Drive> drives;
    for (int k = 0; k < nodes; k++) {
        drives.push_back(drive_of(drivers[k], unknowns, k));
    }

    // operating point: the drivers' DC current into the network's DC admittance
    Real y_dc = rational_at_zero();
    RealVector x(unknowns);
    for (const Drive &drive : drives) {
        for (std::size_t m = 0; m < drive.unknowns.size(); m++) {
            auto [low, high] = drive.ranges[drive.pins + m];
            x(drive.unknowns[m]) = 0.5 * (low + high);
        }
    }

    // a driver of one pin and one node, as the table form is, starts its
    // output at the rail that the first pin voltage chooses and leaves it out
    // of the bisection, which keeps the operating points of that form to the
    // last bit
    std::vector<bool> fixed(nodes);
    for (int k = 0; k < nodes; k++) {
        const Drive &drive = drives[k];
        fixed[k] = drive.pins == 1 && drive.unknowns.size() == 1;
        if (fixed[k]) {
            auto [gate_low, gate_high] = drive.ranges[0];
            auto [low, high] = drive.ranges[1];
            x(k) = drivers[k].waves[0][0] > 0.5 * (gate_low + gate_high) ? low : high;
        }
    }
    // a released output starts where it was held, at the rail it leaves
    for (int k = 0; k < nodes; k++) {
        if (drivers[k].held) {
            x(k) = drivers[k].initial;
            fixed[k] = true;
        }
    }

    // start by bisection on each node with the others held, which needs only
    // the sign of its net current, so a node that only leakage reaches is found
    auto net_current = [&](int k, std::size_t m) {
        Drive &drive = drives[k];
        load(drive, 0, x);
        evaluate(drive, false);
        double current = drive.currents[m];
        if (m == 0) {
            Eigen::Vector2d v = x.head<nodes>();
            current -= (y_dc.topRows(nodes).row(k) * v)(0);
        }
        return current;
    };
    auto balance = [&](int k, std::size_t m) {
        Eigen::Index u = drives[k].unknowns[m];
        auto [low, high] = drives[k].ranges[drives[k].pins + m];
        x(u) = low;
        double at_low = net_current(k, m);
        x(u) = high;
        double at_high = net_current(k, m);
        if (at_low == 0 || at_high == 0) {
            x(u) = at_low == 0 ? low : high;
            return;
        }
        if ((at_low > 0) == (at_high > 0)) {
            fail(drivers[k].name + ": the net current into node '" + drives[k].model->nodes[m]
                 + "' has one sign from " + number(low) + " to " + number(high) + " V at the operating point");
        }
        for (;;) {
            double middle = 0.5 * (low + high);
            if (!(high - low > 1e-12) || middle <= low || middle >= high) {
                break;
            }
            x(u) = middle;
            double at_middle = net_current(k, m);
            if (at_middle == 0) {
                low = high = middle;
            } else if ((at_middle > 0) == (at_low > 0)) {
                low = middle;
                at_low = at_middle;
            } else {
                high = middle;
            }
        }
        x(u) = 0.5 * (low + high);
    };

    // the sweeps end once no node moves by more than 1e-6 V.  A node that
    // still moves after the last sweep fails the call, because Newton from an
    // unsettled start can miss the balance
    for (int sweep = 1;; sweep++) {
        double moved = 0.0;
        int moving = 0;
        std::size_t node = 0;
        for (int k = 0; k < nodes; k++) {
            for (std::size_t m = 0; m < drives[k].unknowns.size(); m++) {
                if (m == 0 && fixed[k]) {
                    continue;
                }
                double before = x(drives[k].unknowns[m]);
                balance(k, m);
                double move = std::abs(x(drives[k].unknowns[m]) - before);
                if (move > moved) {
                    moved = move;
                    moving = k;
                    node = m;
                }
            }
        }
        if (moved <= 1e-6) {
            break;
        }
        if (sweep >= sweeps) {
            fail(drivers[moving].name + ": node '" + drives[moving].model->nodes[node] + "' still moves by "
                 + number(moved) + " V after " + std::to_string(sweeps) + " sweeps at the operating point");
        }
    }

    RealVector residual(unknowns);
    Real jacobian(unknowns, unknowns);
    for (int iteration = 0; iteration < 100; iteration++) {
        Eigen::Vector2d v = x.head<nodes>();
        jacobian.setZero();
        jacobian.topLeftCorner<nodes, nodes>() = -y_dc.topRows(nodes);
        for (int k = 0; k < nodes; k++) {
            Drive &drive = drives[k];
            load(drive, 0, x);
            evaluate(drive, true);
            for (std::size_t m = 0; m < drive.unknowns.size(); m++) {
                Eigen::Index u = drive.unknowns[m];
                double current = drive.currents[m];
                residual(u) = m == 0 ? current - (y_dc.topRows(nodes).row(k) * v)(0) : current;
                for (std::size_t other = 0; other < drive.unknowns.size(); other++) {
                    jacobian(u, drive.unknowns[other]) += drive.slopes[m * drive.width + drive.pins + other];
                }
            }
            if (drivers[k].held) {
                residual(k) = 0.0;
                jacobian.row(k).setZero();
                jacobian(k, k) = 1.0;
            }
        }
        RealVector change = jacobian.fullPivLu().solve(-residual);
        x += change;
        if (change.cwiseAbs().maxCoeff() < 1e-12) {
            break;
        }
        if (iteration == 99) {
            fail("the operating point did not converge");
        }
    }
    Eigen::Vector2d v = x.head<nodes>();

    using State = Eigen::Vector2cd;
    std::vector<State> states(poles);
    for (std::size_t j = 0; j < poles; j++) {
        states[j] = -v.cast<Complex>() / network.poles[j];
    }

    // the observer's rows follow the near-end voltages on poles of their own
    std::size_t watched = observer.poles.size();
    Eigen::Index observed = observer.constant.rows();
    std::vector<State> watch(watched);
    for (std::size_t j = 0; j < watched; j++) {
        watch[j] = -v.cast<Complex>() / observer.poles[j];
    }
    std::vector<std::vector<double>> seen(observed, std::vector<double>(steps));
    std::vector<std::vector<double>> near_seen(2, std::vector<double>(steps));
    Vector watched_sum(observed);
    RealVector observed_value(observed);
    auto observe = [&](std::size_t n, const Eigen::Vector2d &voltage, const Eigen::Vector2d &derivative) {
        Vector &sum = watched_sum;
        sum.setZero();
        for (std::size_t j = 0; j < watched; j++) {
            sum.noalias() += observer.residues[j] * watch[j];
        }
        RealVector &value = observed_value;
        value.noalias() = sum.real();
        value.noalias() += observer.constant * voltage;
        value.noalias() += observer.proportional * derivative;
        for (Eigen::Index m = 0; m < observed; m++) {
            seen[m][n] = value(m);
        }
    };
    Eigen::Vector2d slope_v = Eigen::Vector2d::Zero();

    Vector row_sum(rows);
    RealVector row_value(rows);
    auto row_currents = [&](const Eigen::Vector2d &voltage, const Eigen::Vector2d &derivative) -> const RealVector & {
        Vector &sum = row_sum;
        sum.setZero();
        for (std::size_t j = 0; j < poles; j++) {
            sum.noalias() += network.residues[j] * states[j];
        }
        row_value.noalias() = sum.real();
        row_value.noalias() += network.constant * voltage;
        row_value.noalias() += network.proportional * derivative;
        return row_value;
    };

    Figures figures;
    figures.low = v.minCoeff();
    figures.high = v.maxCoeff();
    std::vector<std::vector<double>> currents(rows, std::vector<double>(steps));
    auto record = [&](std::size_t n, const RealVector &current) {
        for (Eigen::Index m = 0; m < rows; m++) {
            currents[m][n] = current(m);
        }
    };
    record(0, row_currents(v, slope_v));
    observe(0, v, slope_v);
    near_seen[0][0] = v(0);
    near_seen[1][0] = v(1);
    if (keep) {
        figures.voltages.push_back(x);
    }

    // both drivers of the table's shape take the Newton of the near ends alone
    bool pair = simple(*drivers[0].model) && simple(*drivers[1].model);
    Simple simples[nodes];
    if (pair) {
        for (int k = 0; k < nodes; k++) {
            simples[k] = simple_of(drives[k]);
        }
    }

    // variable-step BDF2, backward Euler on the first step: a0 y(n+1) +
    // a1 y(n) + a2 y(n-1) = h y'(n+1); unlike the trapezoidal rule it does not
    // ring where a slope jumps, which would split charge into both directions
    Eigen::Vector2d v_before = v;
    RealVector all = x, all_before = x, next(unknowns), change(unknowns);
    Eigen::PartialPivLU<Real> factored(unknowns);
    Factors small_factors;
    std::vector<State> states_before = states;
    std::vector<State> watch_before = watch;
    std::vector<Matrix> near_residues(poles);
    for (std::size_t j = 0; j < poles; j++) {
        near_residues[j] = network.residues[j].topRows(nodes);
    }
    Matrix near_constant = network.constant.topRows(nodes).cast<Complex>();
    Matrix near_proportional = network.proportional.topRows(nodes).cast<Complex>();
    std::vector<Complex> gains(poles);
    std::vector<State> rests(poles);
    double h_before = 0.0;
    for (std::size_t n = 1; n < steps; n++) {
        double h = times[n] - times[n - 1];
        if (!(h > 0)) {
            fail("the time points are not ascending at " + number(times[n]) + " s");
        }
        double a0 = 1.0, a1 = -1.0, a2 = 0.0;
        if (h_before > 0 && !(n < restart.size() && restart[n])) {
            double ratio = h / h_before;
            a0 = (1.0 + 2.0 * ratio) / (1.0 + ratio);
            a1 = -(1.0 + ratio);
            a2 = ratio * ratio / (1.0 + ratio);
        }
        auto advanced = [&](Complex p, const State &now, const State &before, Complex &gain) {
            gain = h / (a0 - h * p);
            return State(-(a1 * now + a2 * before) / (a0 - h * p));
        };

        Eigen::Matrix2cd conductance = near_constant + (a0 / h) * near_proportional;
        Eigen::Vector2cd known = near_proportional * ((a1 * v + a2 * v_before) / h).cast<Complex>();
        for (std::size_t j = 0; j < poles; j++) {
            rests[j] = advanced(network.poles[j], states[j], states_before[j], gains[j]);
            conductance.noalias() += near_residues[j] * gains[j];
            known.noalias() += near_residues[j] * rests[j];
        }
        Eigen::Matrix2d g = conductance.real();
        Eigen::Vector2d c = known.real();

        Eigen::Vector2d near_next;
        int iteration = 0;
        if (pair) {
            iteration = simple_newton(simples, Step{n, h, a0, a1, a2}, times, g, c, v, v_before, near_next);
        } else {
            for (Drive &drive : drives) {
                for (std::size_t p = 0; p < drive.pins; p++) {
                    const std::vector<double> &wave = drive.driver->waves[p];
                    drive.voltages[p] = wave[n];
                    drive.rates[p] = (a0 * wave[n] + a1 * wave[n - 1] + a2 * drive.pins_before[p]) / h;
                }
            }
            next = all;
            for (;; iteration++) {
                Eigen::Vector2d near = next.head<nodes>();
                jacobian.setZero();
                jacobian.topLeftCorner<nodes, nodes>() = -g;
                for (int k = 0; k < nodes; k++) {
                    Drive &drive = drives[k];
                    for (std::size_t m = 0; m < drive.unknowns.size(); m++) {
                        Eigen::Index u = drive.unknowns[m];
                        drive.voltages[drive.pins + m] = next(u);
                        drive.rates[drive.pins + m] = (a0 * next(u) + a1 * all(u) + a2 * all_before(u)) / h;
                    }
                    evaluate(drive, true);
                    if (drive.tabled) {
                        draw(drive);
                    }
                    for (std::size_t m = 0; m < drive.unknowns.size(); m++) {
                        Eigen::Index u = drive.unknowns[m];
                        double rate = drive.rates[drive.pins + m];
                        double capacitive = 0.0;
                        for (auto [end, capacitance] : drive.links[m]) {
                            capacitive += capacitance * ((end < 0 ? 0.0 : drive.rates[end]) - rate);
                            if (end >= int(drive.pins)) {
                                jacobian(u, drive.unknowns[end - drive.pins]) += capacitance * (a0 / h);
                            }
                        }
                        double current = drive.currents[m] + capacitive;
                        if (drive.tabled) {
                            current -= drive.drawn[m];
                        }
                        residual(u) = m == 0 ? current - (g.row(k) * near)(0) - c(k) : current;
                        const double *slope = &drive.slopes[m * drive.width + drive.pins];
                        for (std::size_t other = 0; other < drive.unknowns.size(); other++) {
                            if (other != m) {
                                jacobian(u, drive.unknowns[other]) += slope[other];
                            }
                        }
                        jacobian(u, u) += slope[m] - drive.totals[m] * (a0 / h);
                        if (drive.tabled) {
                            const double *coupling = &drive.couplings[m * drive.width + drive.pins];
                            for (std::size_t other = 0; other < drive.unknowns.size(); other++) {
                                jacobian(u, drive.unknowns[other]) -= coupling[other] * (a0 / h);
                            }
                        }
                    }
                }
                if (unknowns == nodes) {
                    Eigen::Matrix2d small = jacobian.topLeftCorner<nodes, nodes>();
                    Eigen::Vector2d right = residual.head<nodes>();
                    double determinant = small.determinant();
                    if (!(std::abs(determinant) > 0)) {
                        fail("the near-end Jacobian is singular at " + number(times[n]) + " s");
                    }
                    Eigen::Vector2d step = small.inverse() * (-right);
                    change.head<nodes>() = step;
                } else if (unknowns <= panel) {
                    small_factors.compute(jacobian);
                    for (int u = 0; u < int(unknowns); u++) {
                        if (!(std::abs(small_factors.lu[u][u]) > 0)) {
                            fail("the Jacobian of the near ends and internal nodes is singular at " + number(times[n]) + " s");
                        }
                    }
                    change = -residual;
                    small_factors.solve(change.data());
                } else {
                    factored.compute(jacobian);
                    for (Eigen::Index u = 0; u < unknowns; u++) {
                        if (!(std::abs(factored.matrixLU()(u, u)) > 0)) {
                            fail("the Jacobian of the near ends and internal nodes is singular at " + number(times[n]) + " s");
                        }
                    }
                    residual = -residual;
                    change.noalias() = factored.solve(residual);
                }
                next += change;
                if (change.cwiseAbs().maxCoeff() < 1e-9) {
                    break;
                }
                if (iteration >= 50) {
                    fail("the near-end voltages did not converge at " + number(times[n]) + " s");
                }
            }
            near_next = next.head<nodes>();
        }
        figures.newton_most = std::max(figures.newton_most, iteration + 1);

        states_before = states;
        for (std::size_t j = 0; j < poles; j++) {
            states[j] = rests[j] + gains[j] * near_next.cast<Complex>();
        }
        for (std::size_t j = 0; j < watched; j++) {
            Complex gain;
            State rest = advanced(observer.poles[j], watch[j], watch_before[j], gain);
            watch_before[j] = watch[j];
            watch[j] = rest + gain * near_next.cast<Complex>();
        }
        slope_v = (a0 * near_next + a1 * v + a2 * v_before) / h;
        if (pair) {
            for (Simple &driver : simples) {
                driver.gate_before = (*driver.wave)[n - 1];
            }
        } else {
            for (Drive &drive : drives) {
                for (std::size_t p = 0; p < drive.pins; p++) {
                    drive.pins_before[p] = drive.driver->waves[p][n - 1];
                }
            }
            all_before = all;
            all = next;
        }
        v_before = v;
        v = near_next;
        h_before = h;
        figures.low = std::min(figures.low, v.minCoeff());
        figures.high = std::max(figures.high, v.maxCoeff());
        if (keep) {
            if (pair) {
                figures.voltages.push_back(v);
            } else {
                figures.voltages.push_back(all);
            }
        }

        record(n, row_currents(v, slope_v));
        observe(n, v, slope_v);
        near_seen[0][n] = v(0);
        near_seen[1][n] = v(1);
    }
    for (const std::vector<double> &values : near_seen) {
        figures.near.push_back(value_at(times, values, (from + to) / 2.0));
        figures.near.push_back(value_at(times, values, to));
    }
    for (Eigen::Index m = 0; m < rows; m++) {
        figures.rows.push_back(waveform_figures(times, currents[m], from, to));
        figures.middle.push_back(value_at(times, currents[m], (from + to) / 2.0));
        figures.end.push_back(value_at(times, currents[m], to));
    }
    for (Eigen::Index m = 0; m < observed; m++) {
        figures.far.push_back(value_at(times, seen[m], (from + to) / 2.0));
        figures.far.push_back(value_at(times, seen[m], to));
    }
    return figures;
}

}
