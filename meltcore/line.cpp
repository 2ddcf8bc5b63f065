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

}

// bilinear value and slope in v_out
std::pair<double, double> driver_current(const Driver &driver, double gate, double output)
{
    std::size_t i = cell_of(driver.gates, gate);
    std::size_t j = cell_of(driver.outputs, output);
    double g0 = driver.gates[i], g1 = driver.gates[i + 1];
    double o0 = driver.outputs[j], o1 = driver.outputs[j + 1];
    double u = (gate - g0) / (g1 - g0);
    double w = (output - o0) / (o1 - o0);
    double a = driver.table(i, j), b = driver.table(i, j + 1);
    double c = driver.table(i + 1, j), d = driver.table(i + 1, j + 1);
    double value = (1 - u) * ((1 - w) * a + w * b) + u * ((1 - w) * c + w * d);
    double slope = ((1 - u) * (b - a) + u * (d - c)) / (o1 - o0);
    return {value, slope};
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

// both drivers into the near ends of the fitted network, then each row's
// current, with its figures over [from, to]
Figures surrogate(const Network &network, const Network &observer, const std::vector<Driver> &drivers,
                  const std::vector<double> &times, double from, double to, bool keep)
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

    // operating point: the drivers' DC current into the network's DC admittance
    Real y_dc = rational_at_zero();
    Eigen::Vector2d v;
    for (int k = 0; k < nodes; k++) {
        v(k) = drivers[k].wave[0] > 0.5 * (drivers[k].gates.front() + drivers[k].gates.back())
                   ? drivers[k].outputs.front() : drivers[k].outputs.back();
    }
    // a released output starts where it was held, at the rail it leaves
    for (int k = 0; k < nodes; k++) {
        if (drivers[k].held) {
            v(k) = drivers[k].initial;
        }
    }
    for (int iteration = 0; iteration < 100; iteration++) {
        Eigen::Vector2d residual;
        Eigen::Matrix2d jacobian = -y_dc.topRows(nodes);
        for (int k = 0; k < nodes; k++) {
            auto [current, slope] = driver_current(drivers[k], drivers[k].wave[0], v(k));
            residual(k) = current - (y_dc.topRows(nodes).row(k) * v)(0);
            jacobian(k, k) += slope;
            if (drivers[k].held) {
                residual(k) = 0.0;
                jacobian.row(k).setZero();
                jacobian(k, k) = 1.0;
            }
        }
        Eigen::Vector2d change = jacobian.fullPivLu().solve(-residual);
        v += change;
        if (change.cwiseAbs().maxCoeff() < 1e-12) {
            break;
        }
        if (iteration == 99) {
            fail("the operating point did not converge");
        }
    }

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
    if (keep) {
        figures.voltages.push_back(v);
    }

    // variable-step BDF2, backward Euler on the first step: a0 y(n+1) +
    // a1 y(n) + a2 y(n-1) = h y'(n+1); unlike the trapezoidal rule it does not
    // ring where a slope jumps, which would split charge into both directions
    Eigen::Vector2d v_before = v;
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
    std::vector<double> gate_before(nodes);
    for (int k = 0; k < nodes; k++) {
        gate_before[k] = drivers[k].wave[0];
    }
    double h_before = 0.0;
    for (std::size_t n = 1; n < steps; n++) {
        double h = times[n] - times[n - 1];
        if (!(h > 0)) {
            fail("the time points are not ascending at " + number(times[n]) + " s");
        }
        double a0 = 1.0, a1 = -1.0, a2 = 0.0;
        if (h_before > 0) {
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

        Eigen::Vector2d gate_slope;
        for (int k = 0; k < nodes; k++) {
            gate_slope(k) = (a0 * drivers[k].wave[n] + a1 * drivers[k].wave[n - 1] + a2 * gate_before[k]) / h;
        }
        Eigen::Vector2d next = v;
        int iteration = 0;
        for (;; iteration++) {
            Eigen::Vector2d residual;
            Eigen::Matrix2d jacobian = -g;
            for (int k = 0; k < nodes; k++) {
                const Driver &driver = drivers[k];
                auto [current, slope] = driver_current(driver, driver.wave[n], next(k));
                double rate = (a0 * next(k) + a1 * v(k) + a2 * v_before(k)) / h;
                current += driver.miller * (gate_slope(k) - rate) - driver.output_capacitance * rate;
                residual(k) = current - (g.row(k) * next)(0) - c(k);
                jacobian(k, k) += slope - (driver.miller + driver.output_capacitance) * (a0 / h);
            }
            double determinant = jacobian.determinant();
            if (!(std::abs(determinant) > 0)) {
                fail("the near-end Jacobian is singular at " + number(times[n]) + " s");
            }
            Eigen::Vector2d change = jacobian.inverse() * (-residual);
            next += change;
            if (change.cwiseAbs().maxCoeff() < 1e-9) {
                break;
            }
            if (iteration >= 50) {
                fail("the near-end voltages did not converge at " + number(times[n]) + " s");
            }
        }
        figures.newton_most = std::max(figures.newton_most, iteration + 1);

        states_before = states;
        for (std::size_t j = 0; j < poles; j++) {
            states[j] = rests[j] + gains[j] * next.cast<Complex>();
        }
        for (std::size_t j = 0; j < watched; j++) {
            Complex gain;
            State rest = advanced(observer.poles[j], watch[j], watch_before[j], gain);
            watch_before[j] = watch[j];
            watch[j] = rest + gain * next.cast<Complex>();
        }
        slope_v = (a0 * next + a1 * v + a2 * v_before) / h;
        for (int k = 0; k < nodes; k++) {
            gate_before[k] = drivers[k].wave[n - 1];
        }
        v_before = v;
        v = next;
        h_before = h;
        figures.low = std::min(figures.low, v.minCoeff());
        figures.high = std::max(figures.high, v.maxCoeff());
        if (keep) {
            figures.voltages.push_back(v);
        }

        record(n, row_currents(v, slope_v));
        observe(n, v, slope_v);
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
