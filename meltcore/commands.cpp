#include "meltcore.h"

#include <tcl.h>

#include <algorithm>
#include <cmath>
#include <exception>
#include <limits>
#include <map>

namespace meltcore {

namespace {

std::string shown(Tcl_Obj *object)
{
    std::string text = Tcl_GetString(object);
    if (text.size() > 40) {
        text = text.substr(0, 40) + "...";
    }
    return "'" + text + "'";
}

// conversion between Tcl lists and Eigen

std::vector<Tcl_Obj *> elements(Tcl_Obj *list, const std::string &what)
{
    int count;
    Tcl_Obj **items;
    if (Tcl_ListObjGetElements(nullptr, list, &count, &items) != TCL_OK) {
        fail(what + " is not a list: " + shown(list));
    }
    return std::vector<Tcl_Obj *>(items, items + count);
}

double real_number(Tcl_Obj *object, const std::string &what)
{
    double value;
    if (Tcl_GetDoubleFromObj(nullptr, object, &value) != TCL_OK) {
        fail(what + " is not a number: " + shown(object));
    }
    if (!std::isfinite(value)) {
        fail(what + " is not finite: " + shown(object));
    }
    return value;
}

Complex complex_number(Tcl_Obj *object, const std::string &what)
{
    std::vector<Tcl_Obj *> parts = elements(object, what);
    if (parts.size() != 2) {
        fail(what + " is not a complex number {re im}: " + shown(object));
    }
    return Complex(real_number(parts[0], what + " (real part)"),
                   real_number(parts[1], what + " (imaginary part)"));
}

// an entry read without its name, which is built only for the message when
// it fails, because that costs more than the number on a long list
bool plain_real(Tcl_Obj *object, double &value)
{
    return Tcl_GetDoubleFromObj(nullptr, object, &value) == TCL_OK && std::isfinite(value);
}

bool plain_complex(Tcl_Obj *object, Complex &value)
{
    int count;
    Tcl_Obj **parts;
    double real, imaginary;
    if (Tcl_ListObjGetElements(nullptr, object, &count, &parts) != TCL_OK || count != 2
        || !plain_real(parts[0], real) || !plain_real(parts[1], imaginary)) {
        return false;
    }
    value = Complex(real, imaginary);
    return true;
}

Matrix square_matrix(Tcl_Obj *object, const std::string &what)
{
    std::vector<Tcl_Obj *> rows = elements(object, what);
    std::size_t size = rows.size();
    if (size == 0) {
        fail(what + " is empty");
    }
    Matrix result(size, size);
    for (std::size_t row = 0; row < size; row++) {
        std::vector<Tcl_Obj *> entries = elements(rows[row], what + " row " + std::to_string(row + 1));
        if (entries.size() != size) {
            fail(what + " is not square: row " + std::to_string(row + 1) + " has "
                 + std::to_string(entries.size()) + " entries for " + std::to_string(size) + " rows");
        }
        for (std::size_t column = 0; column < size; column++) {
            Complex value;
            if (!plain_complex(entries[column], value)) {
                value = complex_number(entries[column], what + " row " + std::to_string(row + 1)
                                       + " column " + std::to_string(column + 1));
            }
            result(row, column) = value;
        }
    }
    return result;
}

Matrix port_matrix(Tcl_Obj *object, const std::string &what)
{
    Matrix result = square_matrix(object, what);
    if (result.rows() % 2 != 0) {
        fail(what + " has odd size " + std::to_string(result.rows())
             + ", but ports come as near and far ends of n conductors (2n)");
    }
    return result;
}

Tcl_Obj *complex_object(Complex value)
{
    Tcl_Obj *parts[2] = {Tcl_NewDoubleObj(value.real()), Tcl_NewDoubleObj(value.imag())};
    return Tcl_NewListObj(2, parts);
}

Tcl_Obj *matrix_object(const Matrix &matrix, const std::string &what)
{
    if (!matrix.allFinite()) {
        fail(what + " has entries that are not finite");
    }
    Tcl_Obj *rows = Tcl_NewListObj(0, nullptr);
    for (Eigen::Index row = 0; row < matrix.rows(); row++) {
        Tcl_Obj *entries = Tcl_NewListObj(0, nullptr);
        for (Eigen::Index column = 0; column < matrix.cols(); column++) {
            Tcl_ListObjAppendElement(nullptr, entries, complex_object(matrix(row, column)));
        }
        Tcl_ListObjAppendElement(nullptr, rows, entries);
    }
    return rows;
}

Tcl_Obj *pair(const char *key, Tcl_Obj *value, Tcl_Obj *list)
{
    Tcl_ListObjAppendElement(nullptr, list, Tcl_NewStringObj(key, -1));
    Tcl_ListObjAppendElement(nullptr, list, value);
    return list;
}

Tcl_Obj *sweep_object(const Sweep &sweep)
{
    Tcl_Obj *u = Tcl_NewListObj(0, nullptr);
    Tcl_Obj *phases = Tcl_NewListObj(0, nullptr);
    Tcl_Obj *integers = Tcl_NewListObj(0, nullptr);
    Tcl_Obj *clusters = Tcl_NewListObj(0, nullptr);
    for (std::size_t index = 0; index < sweep.points.size(); index++) {
        const Point &point = sweep.points[index];
        Tcl_ListObjAppendElement(nullptr, u, matrix_object(point.u, "U at " + number(sweep.frequencies[index]) + " Hz"));
        Tcl_Obj *logs = Tcl_NewListObj(0, nullptr);
        Tcl_Obj *branch = Tcl_NewListObj(0, nullptr);
        for (Eigen::Index k = 0; k < point.logs.size(); k++) {
            Complex log = point.logs(k);
            Tcl_ListObjAppendElement(nullptr, logs, complex_object(log));
            Tcl_ListObjAppendElement(nullptr, branch,
                                     Tcl_NewLongObj(std::lround((log.imag() - wrapped(log.imag())) / (2 * pi))));
        }
        Tcl_ListObjAppendElement(nullptr, phases, logs);
        Tcl_ListObjAppendElement(nullptr, integers, branch);
        Tcl_Obj *groups = Tcl_NewListObj(0, nullptr);
        for (const std::vector<int> &cluster : sweep.clusters[index]) {
            Tcl_Obj *entries = Tcl_NewListObj(0, nullptr);
            for (int k : cluster) {
                Tcl_ListObjAppendElement(nullptr, entries, Tcl_NewIntObj(k));
            }
            Tcl_ListObjAppendElement(nullptr, groups, entries);
        }
        Tcl_ListObjAppendElement(nullptr, clusters, groups);
    }
    Tcl_Obj *result = Tcl_NewListObj(0, nullptr);
    Tcl_ListObjAppendElement(nullptr, result, Tcl_NewStringObj("U", -1));
    Tcl_ListObjAppendElement(nullptr, result, u);
    Tcl_ListObjAppendElement(nullptr, result, Tcl_NewStringObj("phases", -1));
    Tcl_ListObjAppendElement(nullptr, result, phases);
    Tcl_ListObjAppendElement(nullptr, result, Tcl_NewStringObj("integers", -1));
    Tcl_ListObjAppendElement(nullptr, result, integers);
    Tcl_ListObjAppendElement(nullptr, result, Tcl_NewStringObj("clusters", -1));
    Tcl_ListObjAppendElement(nullptr, result, clusters);
    return result;
}

// a matrix of any shape, every row of one length
Matrix any_matrix(Tcl_Obj *object, const std::string &what)
{
    std::vector<Tcl_Obj *> rows = elements(object, what);
    if (rows.empty()) {
        fail(what + " is empty");
    }
    std::size_t width = 0;
    Matrix result;
    for (std::size_t row = 0; row < rows.size(); row++) {
        std::vector<Tcl_Obj *> entries = elements(rows[row], what + " row " + std::to_string(row + 1));
        if (row == 0) {
            width = entries.size();
            if (width == 0) {
                fail(what + " row 1 is empty");
            }
            result.resize(rows.size(), width);
        } else if (entries.size() != width) {
            fail(what + " row " + std::to_string(row + 1) + " has " + std::to_string(entries.size())
                 + " entries after rows of " + std::to_string(width));
        }
        for (std::size_t column = 0; column < width; column++) {
            Complex value;
            if (!plain_complex(entries[column], value)) {
                value = complex_number(entries[column], what + " row " + std::to_string(row + 1)
                                       + " column " + std::to_string(column + 1));
            }
            result(row, column) = value;
        }
    }
    return result;
}

int count_of(Tcl_Obj *object, const std::string &what, int least)
{
    int value;
    if (Tcl_GetIntFromObj(nullptr, object, &value) != TCL_OK) {
        fail(what + " is not an integer: " + shown(object));
    }
    if (value < least) {
        fail(what + " is " + std::to_string(value) + ", less than " + std::to_string(least));
    }
    return value;
}

std::vector<double> frequency_list(Tcl_Obj *object)
{
    std::vector<Tcl_Obj *> items = elements(object, "the frequency list");
    if (items.empty()) {
        fail("the frequency list is empty");
    }
    std::vector<double> result;
    for (std::size_t index = 0; index < items.size(); index++) {
        double frequency = real_number(items[index], "frequency " + std::to_string(index + 1));
        if (!(frequency > 0)) {
            fail("frequency " + std::to_string(index + 1) + " is " + number(frequency) + " Hz, not above zero");
        }
        if (index > 0 && !(frequency > result.back())) {
            fail("frequencies are not ascending: " + number(frequency) + " Hz follows " + number(result.back()) + " Hz");
        }
        result.push_back(frequency);
    }
    return result;
}

Tcl_Obj *model_entry(Tcl_Obj *model, const char *key)
{
    Tcl_Obj *value = nullptr;
    Tcl_Obj *name = Tcl_NewStringObj(key, -1);
    Tcl_IncrRefCount(name);
    int code = Tcl_DictObjGet(nullptr, model, name, &value);
    Tcl_DecrRefCount(name);
    if (code != TCL_OK) {
        fail("the model is not a dictionary: " + shown(model));
    }
    if (value == nullptr) {
        fail(std::string("the model has no ") + key);
    }
    return value;
}

Model read_model(Tcl_Obj *object)
{
    Model model;
    model.constant = port_matrix(model_entry(object, "D"), "D");
    Eigen::Index size = model.constant.rows();
    auto sized = [&](Tcl_Obj *item, const std::string &what) {
        Matrix matrix = square_matrix(item, what);
        if (matrix.rows() != size) {
            fail(what + " has size " + std::to_string(matrix.rows()) + " for a D of size " + std::to_string(size));
        }
        return matrix;
    };
    model.proportional = sized(model_entry(object, "E"), "E");
    model.delay = sized(model_entry(object, "U_D"), "U_D");
    std::vector<Tcl_Obj *> poles = elements(model_entry(object, "poles"), "the pole list");
    std::vector<Tcl_Obj *> residues = elements(model_entry(object, "residues"), "the residue list");
    if (poles.size() != residues.size()) {
        fail(std::to_string(poles.size()) + " poles for " + std::to_string(residues.size()) + " residues");
    }
    for (std::size_t k = 0; k < poles.size(); k++) {
        Complex pole = complex_number(poles[k], "pole " + std::to_string(k + 1));
        if (!(pole.real() < 0)) {
            fail("pole " + std::to_string(k + 1) + " (" + number(pole.real()) + ", " + number(pole.imag())
                 + ") is not in the left half plane");
        }
        model.poles.push_back(pole);
        model.residues.push_back(sized(residues[k], "residue " + std::to_string(k + 1)));
    }
    return model;
}

Real real_part(const Matrix &matrix, const std::string &what)
{
    if (!matrix.imag().isZero(0.0)) {
        fail(what + " is not real");
    }
    return matrix.real();
}

Real real_matrix_of(Tcl_Obj *object, const std::string &what)
{
    std::vector<Tcl_Obj *> rows = elements(object, what);
    if (rows.empty()) {
        fail(what + " is empty");
    }
    Real result(rows.size(), rows.size());
    for (std::size_t row = 0; row < rows.size(); row++) {
        std::vector<Tcl_Obj *> entries = elements(rows[row], what + " row " + std::to_string(row + 1));
        if (entries.size() != rows.size()) {
            fail(what + " is not square");
        }
        for (std::size_t column = 0; column < rows.size(); column++) {
            double value;
            if (!plain_real(entries[column], value)) {
                value = real_number(entries[column], what + " row " + std::to_string(row + 1)
                                    + " column " + std::to_string(column + 1));
            }
            result(row, column) = value;
        }
    }
    return result;
}

std::vector<double> real_list(Tcl_Obj *object, const std::string &what)
{
    std::vector<Tcl_Obj *> items = elements(object, what);
    std::vector<double> result(items.size());
    for (std::size_t index = 0; index < items.size(); index++) {
        if (!plain_real(items[index], result[index])) {
            result[index] = real_number(items[index], what + " entry " + std::to_string(index + 1));
        }
    }
    return result;
}

Tcl_Obj *optional_entry(Tcl_Obj *dictionary, const char *key, const std::string &what)
{
    Tcl_Obj *value = nullptr;
    Tcl_Obj *name = Tcl_NewStringObj(key, -1);
    Tcl_IncrRefCount(name);
    int code = Tcl_DictObjGet(nullptr, dictionary, name, &value);
    Tcl_DecrRefCount(name);
    if (code != TCL_OK) {
        fail(what + " is not a dictionary");
    }
    return value;
}

Tcl_Obj *dict_entry(Tcl_Obj *dictionary, const char *key, const std::string &what)
{
    Tcl_Obj *value = optional_entry(dictionary, key, what);
    if (value == nullptr) {
        fail(what + " has no " + key);
    }
    return value;
}

// rows by gate and columns by output on the grids of the table form
std::vector<double> grid_table(Tcl_Obj *object, const std::vector<double> &gates, const std::vector<double> &outputs,
                               const std::string &what, const std::string &name)
{
    std::vector<Tcl_Obj *> rows = elements(object, what + " " + name);
    if (rows.size() != gates.size()) {
        fail(what + ": the " + name + " has " + std::to_string(rows.size()) + " rows for a gate grid of "
             + std::to_string(gates.size()));
    }
    std::vector<double> table;
    table.reserve(gates.size() * outputs.size());
    for (std::size_t row = 0; row < rows.size(); row++) {
        std::vector<double> values = real_list(rows[row], what + " " + name + " row " + std::to_string(row + 1));
        if (values.size() != outputs.size()) {
            fail(what + ": " + name + " row " + std::to_string(row + 1) + " has " + std::to_string(values.size())
                 + " entries for an output grid of " + std::to_string(outputs.size()));
        }
        table.insert(table.end(), values.begin(), values.end());
    }
    return table;
}

// the table form, I(v_g, v_out) on two grids, read as the stage form of pin
// gate and node out.  With C_out and C_m it takes the branches {out 0 C_out}
// and {out gate C_m}, where unlike a branch of the stage form C_out may be
// negative.  With the tables c_gate and c_node on the same grids, the
// current into the net gains c_gate dv_g/dt - c_node dv_out/dt
std::shared_ptr<const DriverModel> read_table_driver(Tcl_Obj *object, const std::string &what)
{
    std::vector<double> gates = real_list(dict_entry(object, "gates", what), what + " gate grid");
    std::vector<double> outputs = real_list(dict_entry(object, "outputs", what), what + " output grid");
    for (const std::vector<double> *grid : {&gates, &outputs}) {
        if (grid->size() < 2) {
            fail(what + ": a grid holds fewer than two points");
        }
        for (std::size_t k = 1; k < grid->size(); k++) {
            if (!((*grid)[k] > (*grid)[k - 1])) {
                fail(what + ": a grid is not ascending");
            }
        }
    }
    std::vector<double> table = grid_table(dict_entry(object, "table", what), gates, outputs, what, "table");
    auto model = std::make_shared<DriverModel>();
    model->pins = {"gate"};
    model->nodes = {"out"};
    Stage stage;
    stage.axes = {0, 1};
    stage.grids = {gates, outputs};
    stage.fed = {0};
    stage.tables.push_back(std::move(table));
    Tcl_Obj *by_gate = optional_entry(object, "c_gate", what);
    Tcl_Obj *by_node = optional_entry(object, "c_node", what);
    if (by_gate != nullptr || by_node != nullptr) {
        if (by_gate == nullptr || by_node == nullptr) {
            fail(what + " gives " + (by_gate == nullptr ? "c_node without c_gate" : "c_gate without c_node"));
        }
        for (const char *key : {"c_out", "c_miller"}) {
            if (optional_entry(object, key, what) != nullptr) {
                fail(what + " gives both capacitance tables and " + key);
            }
        }
        Stage tabled;
        tabled.axes = stage.axes;
        tabled.grids = stage.grids;
        tabled.fed = {0, 1};
        std::vector<double> values = grid_table(by_gate, gates, outputs, what, "c_gate");
        for (double &value : values) {
            value = -value;
        }
        tabled.tables.push_back(std::move(values));
        tabled.tables.push_back(grid_table(by_node, gates, outputs, what, "c_node"));
        model->tabled.push_back(std::move(tabled));
        model->stages.push_back(std::move(stage));
        return model;
    }
    double output_capacitance = real_number(dict_entry(object, "c_out", what), what + " c_out");
    double miller = real_number(dict_entry(object, "c_miller", what), what + " c_miller");
    if (miller < 0 || output_capacitance + miller <= 0) {
        fail(what + ": C_m is negative or C_out + C_m is not positive");
    }
    model->stages.push_back(std::move(stage));
    model->branches = {Branch{1, -1, output_capacitance}, Branch{1, 0, miller}};
    return model;
}

std::vector<std::string> names_of(Tcl_Obj *object, const std::string &what)
{
    std::vector<std::string> names;
    for (Tcl_Obj *item : elements(object, what)) {
        names.push_back(Tcl_GetString(item));
    }
    return names;
}

// pins, nodes, stages and capacitances
std::shared_ptr<const DriverModel> read_stage_driver(Tcl_Obj *object, const std::string &what)
{
    for (const char *key : {"gates", "outputs", "table", "c_out", "c_miller", "c_gate", "c_node"}) {
        if (optional_entry(object, key, what) != nullptr) {
            fail(what + " gives both pins and " + key + ", which belong to two forms of a driver");
        }
    }
    auto model = std::make_shared<DriverModel>();
    model->pins = names_of(dict_entry(object, "pins", what), what + " pin list");
    model->nodes = names_of(dict_entry(object, "nodes", what), what + " node list");
    if (model->pins.empty()) {
        fail(what + ": the pin list is empty");
    }
    if (model->nodes.empty()) {
        fail(what + ": the node list is empty");
    }
    int pins = int(model->pins.size());
    std::map<std::string, int> index;
    for (int k = 0; k < pins + int(model->nodes.size()); k++) {
        const std::string &name = k < pins ? model->pins[k] : model->nodes[k - pins];
        if (name == "0") {
            fail(what + ": '0' stands for ground and cannot name a pin or node");
        }
        auto found = index.find(name);
        if (found != index.end()) {
            fail(what + ": '" + name + "' is " + (found->second < pins && k >= pins ? "both a pin and a node" : "named twice"));
        }
        index[name] = k;
    }
    auto where = [&](const std::string &name) {
        auto found = index.find(name);
        return found == index.end() ? -2 : found->second;
    };

    // stages
    std::vector<Tcl_Obj *> stages = elements(dict_entry(object, "stages", what), what + " stage list");
    std::vector<bool> fed(model->nodes.size(), false), read(model->nodes.size(), false);
    std::vector<bool> self_tabled(model->nodes.size(), false);
    for (std::size_t s = 0; s < stages.size(); s++) {
        std::string label = what + ": stage " + std::to_string(s + 1);
        Stage stage;
        std::vector<std::string> axes = names_of(dict_entry(stages[s], "axes", label), label + " axis list");
        if (axes.empty() || axes.size() > std::size_t(most_axes)) {
            fail(label + " has " + std::to_string(axes.size()) + " axes, not 1 to " + std::to_string(most_axes));
        }
        for (const std::string &name : axes) {
            int axis = where(name);
            if (axis < 0) {
                fail(label + ": axis '" + name + "' is neither pin nor node");
            }
            if (std::find(stage.axes.begin(), stage.axes.end(), axis) != stage.axes.end()) {
                fail(label + ": axis '" + name + "' is given twice");
            }
            stage.axes.push_back(axis);
            if (axis >= pins) {
                read[axis - pins] = true;
            }
        }
        std::vector<Tcl_Obj *> grids = elements(dict_entry(stages[s], "grids", label), label + " grid list");
        if (grids.size() != axes.size()) {
            fail(label + ": " + std::to_string(grids.size()) + " grids for " + std::to_string(axes.size()) + " axes");
        }
        double points = 1.0;
        for (std::size_t k = 0; k < grids.size(); k++) {
            std::vector<double> grid = real_list(grids[k], label + " grid of '" + axes[k] + "'");
            if (grid.size() < 2) {
                fail(label + ": the grid of '" + axes[k] + "' holds fewer than two points");
            }
            for (std::size_t j = 1; j < grid.size(); j++) {
                if (!(grid[j] > grid[j - 1])) {
                    fail(label + ": the grid of '" + axes[k] + "' is not ascending");
                }
            }
            points *= double(grid.size());
            stage.grids.push_back(std::move(grid));
        }
        std::vector<Tcl_Obj *> currents = elements(dict_entry(stages[s], "currents", label), label + " current list");
        if (currents.size() % 2 != 0) {
            fail(label + ": the currents are not pairs of a node and its table");
        }
        for (std::size_t k = 0; k < currents.size(); k += 2) {
            std::string name = Tcl_GetString(currents[k]);
            int node = where(name);
            if (node < pins) {
                fail(label + " feeds '" + name + "', which is not a node");
            }
            if (std::find(stage.fed.begin(), stage.fed.end(), node - pins) != stage.fed.end()) {
                fail(label + " feeds '" + name + "' twice");
            }
            std::vector<double> table = real_list(currents[k + 1], label + " table of '" + name + "'");
            if (double(table.size()) != points) {
                fail(label + ": the table of '" + name + "' has " + std::to_string(table.size()) + " values for "
                     + number(points) + " grid points");
            }
            stage.fed.push_back(node - pins);
            stage.tables.push_back(std::move(table));
            fed[node - pins] = true;
        }

        // capacitance tables, {node voltage table} each
        Tcl_Obj *tables = optional_entry(stages[s], "capacitance_tables", label);
        Stage tabled;
        tabled.axes = stage.axes;
        tabled.grids = stage.grids;
        int width = pins + int(model->nodes.size());
        if (tables != nullptr) {
            for (Tcl_Obj *item : elements(tables, label + " capacitance tables")) {
                std::vector<Tcl_Obj *> parts = elements(item, label + " capacitance table");
                if (parts.size() != 3) {
                    fail(label + ": a capacitance table is not {node voltage table}");
                }
                std::string name = Tcl_GetString(parts[0]);
                std::string by = Tcl_GetString(parts[1]);
                int node = where(name);
                int voltage = where(by);
                if (node < pins) {
                    fail(label + ": the capacitance table of '" + name + "' is not at a node");
                }
                if (voltage < 0) {
                    fail(label + ": the capacitance table of '" + name + "' acts through '" + by
                         + "', which is neither pin nor node");
                }
                std::vector<double> table = real_list(parts[2], label + " capacitance table of '" + name + "' through '"
                                                      + by + "'");
                if (double(table.size()) != points) {
                    fail(label + ": the capacitance table of '" + name + "' through '" + by + "' has "
                         + std::to_string(table.size()) + " values for " + number(points) + " grid points");
                }
                int slot = (node - pins) * width + voltage;
                if (std::find(tabled.fed.begin(), tabled.fed.end(), slot) != tabled.fed.end()) {
                    fail(label + " gives the capacitance table of '" + name + "' through '" + by + "' twice");
                }
                tabled.fed.push_back(slot);
                tabled.tables.push_back(std::move(table));
                if (voltage == node) {
                    self_tabled[node - pins] = true;
                }
            }
        }
        if (stage.fed.empty() && tabled.fed.empty()) {
            fail(label + " feeds no node and holds no capacitance table");
        }
        if (!tabled.fed.empty()) {
            model->tabled.push_back(std::move(tabled));
        }
        if (stage.fed.empty()) {
            continue;
        }
        model->stages.push_back(std::move(stage));
    }
    for (std::size_t m = 0; m < model->nodes.size(); m++) {
        if (!fed[m]) {
            fail(what + ": node '" + model->nodes[m] + "' is fed by no stage");
        }
        if (!read[m]) {
            fail(what + ": node '" + model->nodes[m] + "' is the axis of no stage");
        }
    }

    // capacitances
    std::vector<Tcl_Obj *> branches = elements(dict_entry(object, "capacitances", what), what + " capacitance list");
    std::vector<double> totals(model->nodes.size(), 0.0);
    for (std::size_t b = 0; b < branches.size(); b++) {
        std::string label = what + ": capacitance " + std::to_string(b + 1);
        std::vector<Tcl_Obj *> parts = elements(branches[b], label);
        if (parts.size() != 3 && parts.size() != 4) {
            fail(label + " is not {a b C} or {a b C a}: " + shown(branches[b]));
        }
        int ends[2];
        for (int e = 0; e < 2; e++) {
            std::string name = Tcl_GetString(parts[e]);
            ends[e] = name == "0" ? -1 : where(name);
            if (ends[e] == -2) {
                fail(label + " names '" + name + "', which is neither pin, node nor 0");
            }
        }
        if (ends[0] < pins && ends[1] < pins) {
            fail(label + " joins no node: " + shown(branches[b]));
        }
        if (ends[0] == ends[1]) {
            fail(label + " joins '" + Tcl_GetString(parts[0]) + "' to itself");
        }
        double capacitance = real_number(parts[2], label);
        if (capacitance < 0) {
            fail(label + " is negative: " + number(capacitance) + " F");
        }

        // a fourth entry, the first end again, keeps the branch out of the other end's balance
        bool one_sided = parts.size() == 4;
        if (one_sided && (std::string(Tcl_GetString(parts[3])) != Tcl_GetString(parts[0]) || ends[0] < pins)) {
            fail(label + " ends in '" + Tcl_GetString(parts[3]) + "', not in its first end, a node");
        }
        for (int e = 0; e < (one_sided ? 1 : 2); e++) {
            if (ends[e] >= pins) {
                totals[ends[e] - pins] += capacitance;
            }
        }
        model->branches.push_back(Branch{ends[0], ends[1], capacitance, one_sided});
    }
    for (std::size_t m = 0; m < model->nodes.size(); m++) {
        if (!(totals[m] > 0) && !self_tabled[m]) {
            fail(what + ": node '" + model->nodes[m] + "' has neither a positive capacitance nor a table through itself");
        }
    }
    return model;
}

std::shared_ptr<const DriverModel> read_driver_model(Tcl_Obj *object, const std::string &what)
{
    if (optional_entry(object, "pins", what) != nullptr) {
        return read_stage_driver(object, what);
    }
    return read_table_driver(object, what);
}

// the pin waves of one call, and the voltage that a released output starts from
void read_drive(Tcl_Obj *object, const std::string &what, std::size_t steps, Driver &driver)
{
    driver.name = what;
    Tcl_Obj *initial = optional_entry(object, "initial", what);
    driver.held = initial != nullptr;
    driver.initial = 0.0;
    if (initial != nullptr) {
        driver.initial = real_number(initial, what + " initial voltage");
    }
    const std::vector<std::string> &pins = driver.model->pins;
    Tcl_Obj *wave = optional_entry(object, "wave", what);
    Tcl_Obj *waves = optional_entry(object, "waves", what);
    if (wave != nullptr && waves != nullptr) {
        fail(what + " gives both wave and waves");
    }
    driver.waves.assign(pins.size(), {});
    if (waves == nullptr) {
        if (pins.size() != 1) {
            fail(what + " has " + std::to_string(pins.size()) + " pins, so it takes waves {PIN W ...}"
                 + (wave != nullptr ? " in place of wave" : ""));
        }
        driver.waves[0] = real_list(dict_entry(object, "wave", what), what + " gate wave");
        if (driver.waves[0].size() != steps) {
            fail(what + ": " + std::to_string(driver.waves[0].size()) + " gate voltages for " + std::to_string(steps)
                 + " time points");
        }
        return;
    }
    std::vector<Tcl_Obj *> items = elements(waves, what + " waves");
    if (items.size() % 2 != 0) {
        fail(what + ": waves is not a list of pins and their waves");
    }
    std::vector<bool> given(pins.size(), false);
    for (std::size_t k = 0; k < items.size(); k += 2) {
        std::string name = Tcl_GetString(items[k]);
        std::size_t pin = std::find(pins.begin(), pins.end(), name) - pins.begin();
        if (pin == pins.size()) {
            fail(what + ": waves names '" + name + "', which is not a pin");
        }
        if (given[pin]) {
            fail(what + ": waves gives pin '" + name + "' twice");
        }
        given[pin] = true;
        driver.waves[pin] = real_list(items[k + 1], what + " wave of pin '" + name + "'");
        if (driver.waves[pin].size() != steps) {
            fail(what + ": " + std::to_string(driver.waves[pin].size()) + " voltages of pin '" + name + "' for "
                 + std::to_string(steps) + " time points");
        }
    }
    for (std::size_t pin = 0; pin < pins.size(); pin++) {
        if (!given[pin]) {
            fail(what + ": waves gives no wave for pin '" + pins[pin] + "'");
        }
    }
}

Driver read_driver(Tcl_Obj *object, const std::string &what, std::size_t steps)
{
    Driver driver;
    driver.model = read_driver_model(object, what);
    read_drive(object, what, steps, driver);
    return driver;
}

Network read_network(Tcl_Obj *model, const std::string &what, Eigen::Index least)
{
    Network network;
    Matrix constant = any_matrix(dict_entry(model, "D", what), what + " D");
    Matrix proportional = any_matrix(dict_entry(model, "E", what), what + " E");
    if (constant.cols() != 2 || constant.rows() < least || proportional.rows() != constant.rows()
        || proportional.cols() != 2) {
        fail(what + ": D and E must be of the same size, two columns and at least " + std::to_string(least) + " rows");
    }
    network.constant = constant.real();
    network.proportional = proportional.real();
    std::vector<Tcl_Obj *> poles = elements(dict_entry(model, "poles", what), what + " pole list");
    std::vector<Tcl_Obj *> residues = elements(dict_entry(model, "residues", what), what + " residue list");
    if (poles.size() != residues.size()) {
        fail(what + ": " + std::to_string(poles.size()) + " poles for " + std::to_string(residues.size()) + " residues");
    }
    for (std::size_t k = 0; k < poles.size(); k++) {
        Complex pole = complex_number(poles[k], what + " pole " + std::to_string(k + 1));
        if (!(pole.real() < 0)) {
            fail(what + ": pole " + std::to_string(k + 1) + " is not in the left half plane");
        }
        Matrix residue = any_matrix(residues[k], what + " residue " + std::to_string(k + 1));
        if (residue.rows() != constant.rows() || residue.cols() != 2) {
            fail(what + ": residue " + std::to_string(k + 1) + " is not of the size of D");
        }
        network.poles.push_back(pole);
        network.residues.push_back(residue);
    }
    return network;
}

struct NetworkModel {
    Network network;
    Network observer;
};

NetworkModel read_network_model(Tcl_Obj *object)
{
    NetworkModel model;
    model.network = read_network(object, "the network", 2);
    Tcl_Obj *far = optional_entry(object, "far", "the network");
    if (far != nullptr) {
        model.observer = read_network(far, "the far-end observer", 1);
    } else {
        model.observer.constant = Real::Zero(0, 2);
        model.observer.proportional = Real::Zero(0, 2);
    }
    return model;
}

// kept networks and drivers

// one store an interpreter; a name is one list element, so that surrogate
// can tell it from a dictionary, which has an even count
struct Store {
    std::map<std::string, NetworkModel> networks;
    std::map<std::string, std::shared_ptr<const DriverModel>> drivers;
};

void delete_store(ClientData data, Tcl_Interp *)
{
    delete static_cast<Store *>(data);
}

bool kept_name(Tcl_Obj *object, std::string &name)
{
    int count;
    Tcl_Obj **items;
    if (Tcl_ListObjGetElements(nullptr, object, &count, &items) != TCL_OK || count != 1) {
        return false;
    }
    name = Tcl_GetString(items[0]);
    return true;
}

// a driver given whole, or as model NAME with wave W or waves {PIN W ...}
// and ?initial V? for a kept one
Driver driver_of(const Store &store, Tcl_Obj *object, const std::string &what, std::size_t steps)
{
    Tcl_Obj *name = optional_entry(object, "model", what);
    if (name == nullptr) {
        return read_driver(object, what, steps);
    }
    Tcl_DictSearch search;
    Tcl_Obj *key, *value;
    int done;
    std::string other;
    Tcl_DictObjFirst(nullptr, object, &search, &key, &value, &done);
    for (; !done; Tcl_DictObjNext(&search, &key, &value, &done)) {
        std::string text = Tcl_GetString(key);
        if (other.empty() && text != "model" && text != "wave" && text != "waves" && text != "initial") {
            other = text;
        }
    }
    Tcl_DictObjDone(&search);
    if (!other.empty()) {
        fail(what + " names a kept driver and also gives " + other + "; it takes only model, wave or waves, and initial");
    }
    auto found = store.drivers.find(Tcl_GetString(name));
    if (found == store.drivers.end()) {
        fail(what + ": no driver is kept as '" + Tcl_GetString(name) + "'");
    }
    Driver driver;
    driver.model = found->second;
    read_drive(object, what, steps, driver);
    return driver;
}

// commands

template <typename Body>
int guarded(Tcl_Interp *interp, const char *name, Body body)
{
    try {
        Tcl_SetObjResult(interp, body());
        return TCL_OK;
    } catch (const Failure &failure) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("%s: %s", name, failure.message.c_str()));
    } catch (const std::exception &exception) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("%s: %s", name, exception.what()));
    }
    Tcl_SetErrorCode(interp, "MELTCORE", nullptr);
    return TCL_ERROR;
}

int chain_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    if (objc != 2) {
        Tcl_WrongNumArgs(interp, 1, objv, "Y");
        return TCL_ERROR;
    }
    return guarded(interp, "meltcore::chain", [&] {
        return matrix_object(chain(port_matrix(objv[1], "Y")), "H");
    });
}

int admittance_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    if (objc != 2) {
        Tcl_WrongNumArgs(interp, 1, objv, "H");
        return TCL_ERROR;
    }
    return guarded(interp, "meltcore::admittance", [&] {
        return matrix_object(admittance(port_matrix(objv[1], "H")), "Y");
    });
}

int logm_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    if (objc != 3) {
        Tcl_WrongNumArgs(interp, 1, objv, "frequencies matrices");
        return TCL_ERROR;
    }
    return guarded(interp, "meltcore::logm", [&] {
        std::vector<Tcl_Obj *> frequency_list = elements(objv[1], "the frequency list");
        std::vector<Tcl_Obj *> matrix_list = elements(objv[2], "the matrix list");
        if (frequency_list.empty()) {
            fail("the frequency list is empty");
        }
        if (frequency_list.size() != matrix_list.size()) {
            fail(std::to_string(frequency_list.size()) + " frequencies for "
                 + std::to_string(matrix_list.size()) + " matrices");
        }
        Sweep sweep;
        for (std::size_t index = 0; index < frequency_list.size(); index++) {
            double frequency = real_number(frequency_list[index], "frequency " + std::to_string(index + 1));
            if (index > 0 && !(frequency > sweep.frequencies.back())) {
                fail("frequencies are not ascending: " + number(frequency) + " Hz follows "
                     + number(sweep.frequencies.back()) + " Hz");
            }
            sweep.frequencies.push_back(frequency);
        }
        std::size_t size = 0;
        for (std::size_t index = 0; index < matrix_list.size(); index++) {
            Matrix h = port_matrix(matrix_list[index], "H at " + number(sweep.frequencies[index]) + " Hz");
            if (index == 0) {
                size = h.rows();
                first_point(sweep, h);
            } else {
                if (std::size_t(h.rows()) != size) {
                    fail("H at " + number(sweep.frequencies[index]) + " Hz has size " + std::to_string(h.rows())
                         + " after matrices of size " + std::to_string(size));
                }
                next_point(sweep, index, h);
            }
        }
        return sweep_object(sweep);
    });
}

int vectfit_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    if (objc != 5 && objc != 6) {
        Tcl_WrongNumArgs(interp, 1, objv, "frequencies matrices order relocations ?references?");
        return TCL_ERROR;
    }
    return guarded(interp, "meltcore::vectfit", [&] {
        std::vector<double> frequencies = frequency_list(objv[1]);
        std::vector<Tcl_Obj *> matrix_list = elements(objv[2], "the matrix list");
        if (frequencies.size() != matrix_list.size()) {
            fail(std::to_string(frequencies.size()) + " frequencies for " + std::to_string(matrix_list.size())
                 + " matrices");
        }
        int order = count_of(objv[3], "the order", 0);
        int relocations = count_of(objv[4], "the relocation count", 0);
        if (frequencies.size() < std::size_t(order) + 2) {
            fail(std::to_string(frequencies.size()) + " frequencies are too few for order " + std::to_string(order)
                 + ", which needs " + std::to_string(order + 2));
        }
        std::vector<Matrix> values;
        for (std::size_t index = 0; index < matrix_list.size(); index++) {
            std::string what = "F at " + number(frequencies[index]) + " Hz";
            values.push_back(any_matrix(matrix_list[index], what));
            if (values[index].rows() != values[0].rows() || values[index].cols() != values[0].cols()) {
                fail(what + " is " + std::to_string(values[index].rows()) + " x " + std::to_string(values[index].cols())
                     + " after matrices of " + std::to_string(values[0].rows()) + " x "
                     + std::to_string(values[0].cols()));
            }
        }

        // the error at each frequency is relative to the largest entry of F
        // there unless reference magnitudes are given
        std::vector<double> references;
        if (objc == 6) {
            std::vector<Tcl_Obj *> items = elements(objv[5], "the reference list");
            if (items.size() != frequencies.size()) {
                fail(std::to_string(frequencies.size()) + " frequencies for " + std::to_string(items.size())
                     + " references");
            }
            for (std::size_t index = 0; index < items.size(); index++) {
                references.push_back(real_number(items[index], "reference " + std::to_string(index + 1)));
            }
        } else {
            for (const Matrix &value : values) {
                references.push_back(value.cwiseAbs().maxCoeff());
            }
        }
        for (std::size_t index = 0; index < references.size(); index++) {
            if (!(references[index] > 0)) {
                fail("the reference magnitude at " + number(frequencies[index]) + " Hz is "
                     + number(references[index]) + ", not above zero");
            }
        }

        Fit fit = vector_fit(frequencies, values, references, order, relocations);
        Tcl_Obj *poles = Tcl_NewListObj(0, nullptr);
        Tcl_Obj *residues = Tcl_NewListObj(0, nullptr);
        for (std::size_t k = 0; k < fit.poles.size(); k++) {
            Tcl_ListObjAppendElement(nullptr, poles, complex_object(fit.poles[k]));
            Tcl_ListObjAppendElement(nullptr, residues, matrix_object(fit.residues[k], "residue " + std::to_string(k + 1)));
        }
        Tcl_Obj *errors = Tcl_NewListObj(0, nullptr);
        for (double error : fit.errors) {
            Tcl_ListObjAppendElement(nullptr, errors, Tcl_NewDoubleObj(error));
        }
        Tcl_Obj *result = Tcl_NewListObj(0, nullptr);
        pair("poles", poles, result);
        pair("residues", residues, result);
        pair("D", matrix_object(fit.constant.cast<Complex>(), "D"), result);
        pair("E", matrix_object(fit.proportional.cast<Complex>(), "E"), result);
        pair("errors", errors, result);
        pair("iterations", Tcl_NewIntObj(fit.iterations), result);
        pair("converged", Tcl_NewBooleanObj(fit.converged), result);
        return result;
    });
}

int clipped_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    if (objc != 2) {
        Tcl_WrongNumArgs(interp, 1, objv, "matrix");
        return TCL_ERROR;
    }
    return guarded(interp, "meltcore::clipped", [&] {
        Clipped found = semidefinite(real_part(square_matrix(objv[1], "the matrix"), "the matrix"));
        Tcl_Obj *out = Tcl_NewListObj(0, nullptr);
        pair("matrix", matrix_object(found.matrix.cast<Complex>(), "the clipped matrix"), out);
        pair("least", Tcl_NewDoubleObj(found.least), out);
        pair("largest", Tcl_NewDoubleObj(found.largest), out);
        return out;
    });
}

int passivity_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    if (objc != 4) {
        Tcl_WrongNumArgs(interp, 1, objv, "model sections frequencies");
        return TCL_ERROR;
    }
    return guarded(interp, "meltcore::passivity", [&] {
        Model model = read_model(objv[1]);
        int sections = count_of(objv[2], "the section count", 1);
        std::vector<double> frequencies = frequency_list(objv[3]);
        Exponential delay(model.delay);
        Tcl_Obj *margins = Tcl_NewListObj(0, nullptr);
        double worst = std::numeric_limits<double>::infinity();
        double where = 0.0;
        for (double frequency : frequencies) {
            double margin = margin_at(model, delay, sections, frequency);
            Tcl_ListObjAppendElement(nullptr, margins, Tcl_NewDoubleObj(margin));
            if (margin < worst) {
                worst = margin;
                where = frequency;
            }
        }
        Tcl_Obj *result = Tcl_NewListObj(0, nullptr);
        pair("margin", Tcl_NewDoubleObj(worst), result);
        pair("frequency", Tcl_NewDoubleObj(where), result);
        pair("margins", margins, result);
        return result;
    });
}

int realised_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    if (objc != 4) {
        Tcl_WrongNumArgs(interp, 1, objv, "model sections frequencies");
        return TCL_ERROR;
    }
    return guarded(interp, "meltcore::realised", [&] {
        Model model = read_model(objv[1]);
        int sections = count_of(objv[2], "the section count", 1);
        std::vector<double> frequencies = frequency_list(objv[3]);
        Exponential delay(model.delay);
        Tcl_Obj *result = Tcl_NewListObj(0, nullptr);
        for (double frequency : frequencies) {
            Tcl_ListObjAppendElement(nullptr, result,
                                     matrix_object(cascade_y(model, delay, sections, frequency), "Y"));
        }
        return result;
    });
}

int modes_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    if (objc != 3) {
        Tcl_WrongNumArgs(interp, 1, objv, "L C");
        return TCL_ERROR;
    }
    return guarded(interp, "meltcore::modes", [&] {
        Real inductance = real_part(square_matrix(objv[1], "L"), "L");
        Real capacitance = real_part(square_matrix(objv[2], "C"), "C");
        if (inductance.rows() != capacitance.rows()) {
            fail("L has size " + std::to_string(inductance.rows()) + " and C " + std::to_string(capacitance.rows()));
        }
        Modes found = modes(inductance, capacitance);
        auto list = [](const RealVector &values) {
            Tcl_Obj *items = Tcl_NewListObj(0, nullptr);
            for (Eigen::Index k = 0; k < values.size(); k++) {
                Tcl_ListObjAppendElement(nullptr, items, Tcl_NewDoubleObj(values(k)));
            }
            return items;
        };
        auto rows = [](const Real &matrix) {
            Tcl_Obj *items = Tcl_NewListObj(0, nullptr);
            for (Eigen::Index row = 0; row < matrix.rows(); row++) {
                Tcl_Obj *entries = Tcl_NewListObj(0, nullptr);
                for (Eigen::Index column = 0; column < matrix.cols(); column++) {
                    Tcl_ListObjAppendElement(nullptr, entries, Tcl_NewDoubleObj(matrix(row, column)));
                }
                Tcl_ListObjAppendElement(nullptr, items, entries);
            }
            return items;
        };
        Tcl_Obj *result = Tcl_NewListObj(0, nullptr);
        pair("delays", list(found.delays), result);
        pair("impedances", list(found.impedances), result);
        pair("voltage", rows(found.voltage), result);
        pair("current", rows(found.current), result);
        return result;
    });
}

int line_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    if (objc != 7) {
        Tcl_WrongNumArgs(interp, 1, objv, "R C loads length positions frequencies");
        return TCL_ERROR;
    }
    return guarded(interp, "meltcore::line", [&] {
        Real resistance = real_matrix_of(objv[1], "R");
        Real capacitance = real_matrix_of(objv[2], "C");
        std::vector<double> load_list = real_list(objv[3], "the load list");
        double length = real_number(objv[4], "the length");
        std::vector<double> positions = real_list(objv[5], "the position list");
        std::vector<double> frequencies = frequency_list(objv[6]);
        Eigen::Index n = resistance.rows();
        if (capacitance.rows() != n || Eigen::Index(load_list.size()) != n) {
            fail("R, C and the loads are of sizes " + std::to_string(n) + ", " + std::to_string(capacitance.rows())
                 + " and " + std::to_string(load_list.size()));
        }
        if (!(length > 0)) {
            fail("the length " + number(length) + " m is not positive");
        }
        for (double x : positions) {
            if (!(x >= 0 && x <= length)) {
                fail("position " + number(x) + " m lies off the line of " + number(length) + " m");
            }
        }
        for (double load : load_list) {
            if (!(load >= 0)) {
                fail("a load of " + number(load) + " F is negative");
            }
        }
        RealVector loads = Eigen::Map<RealVector>(load_list.data(), n);
        Tcl_Obj *result = Tcl_NewListObj(0, nullptr);
        for (double frequency : frequencies) {
            Tcl_ListObjAppendElement(nullptr, result, matrix_object(
                line_response(resistance, capacitance, loads, length, positions, frequency), "the line response"));
        }
        return result;
    });
}

int keep_command(ClientData data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    if (objc != 4) {
        Tcl_WrongNumArgs(interp, 1, objv, "kind name value");
        return TCL_ERROR;
    }
    Store &store = *static_cast<Store *>(data);
    return guarded(interp, "meltcore::keep", [&] {
        std::string kind = Tcl_GetString(objv[1]);
        std::string name;
        if (!kept_name(objv[2], name) || name != Tcl_GetString(objv[2])) {
            fail("the name " + shown(objv[2]) + " is not one list element");
        }
        if (kind == "network") {
            NetworkModel model = read_network_model(objv[3]);
            store.drivers.erase(name);
            store.networks[name] = std::move(model);
        } else if (kind == "driver") {
            std::shared_ptr<const DriverModel> driver = read_driver_model(objv[3], "the driver");
            for (const char *key : {"wave", "waves", "initial"}) {
                if (optional_entry(objv[3], key, "the driver") != nullptr) {
                    fail(std::string("the driver gives ") + key + ", which meltcore::surrogate takes with each call");
                }
            }
            store.networks.erase(name);
            store.drivers[name] = std::move(driver);
        } else {
            fail("the kind " + shown(objv[1]) + " is neither network nor driver");
        }
        return objv[2];
    });
}

int forget_command(ClientData data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    Store &store = *static_cast<Store *>(data);
    return guarded(interp, "meltcore::forget", [&] {
        if (objc == 1) {
            store.networks.clear();
            store.drivers.clear();
        }
        for (int k = 1; k < objc; k++) {
            std::string name = Tcl_GetString(objv[k]);
            if (store.networks.count(name) == 0 && store.drivers.count(name) == 0) {
                fail("nothing is kept as '" + name + "'");
            }
        }
        for (int k = 1; k < objc; k++) {
            store.networks.erase(Tcl_GetString(objv[k]));
            store.drivers.erase(Tcl_GetString(objv[k]));
        }
        return Tcl_NewObj();
    });
}

int sweep_limit(Tcl_Interp *interp)
{
    Tcl_Obj *value = Tcl_GetVar2Ex(interp, "::meltcore::sweeps", nullptr, TCL_GLOBAL_ONLY);
    if (value == nullptr) {
        fail("meltcore::sweeps is not set");
    }
    int sweeps;
    if (Tcl_GetIntFromObj(nullptr, value, &sweeps) != TCL_OK || sweeps < 1) {
        fail("meltcore::sweeps is " + shown(value) + ", not a whole number of at least 1");
    }
    return sweeps;
}

int surrogate_command(ClientData data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    if (objc < 6 || objc > 8) {
        Tcl_WrongNumArgs(interp, 1, objv, "network drivers times from to ?keep? ?breaks?");
        return TCL_ERROR;
    }
    const Store &store = *static_cast<Store *>(data);
    return guarded(interp, "meltcore::surrogate", [&] {
        NetworkModel given;
        const NetworkModel *model = &given;
        std::string name;
        if (kept_name(objv[1], name)) {
            auto found = store.networks.find(name);
            if (found == store.networks.end()) {
                fail("no network is kept as '" + name + "'");
            }
            model = &found->second;
        } else {
            given = read_network_model(objv[1]);
        }
        const Network &network = model->network;
        const Network &observer = model->observer;
        std::vector<double> times = real_list(objv[3], "the time list");
        if (times.size() < 2) {
            fail("fewer than two time points");
        }
        std::vector<Tcl_Obj *> driver_list = elements(objv[2], "the driver list");
        if (driver_list.size() != 2) {
            fail(std::to_string(driver_list.size()) + " drivers, not two (victim and neighbour)");
        }
        std::vector<Driver> drivers = {driver_of(store, driver_list[0], "the victim's driver", times.size()),
                                       driver_of(store, driver_list[1], "the neighbour's driver", times.size())};
        double from = real_number(objv[4], "the window start");
        double to = real_number(objv[5], "the window end");
        if (!(from >= times.front() && to <= times.back() && to > from)) {
            fail("the window " + number(from) + " to " + number(to) + " s does not lie within the time points");
        }
        bool keep = false;
        if (objc >= 7) {
            int flag;
            if (Tcl_GetBooleanFromObj(nullptr, objv[6], &flag) != TCL_OK) {
                fail("keep is not a boolean");
            }
            keep = flag;
        }

        // each breakpoint is a time point, and the step after it starts afresh
        std::vector<bool> restart(times.size(), false);
        if (objc == 8) {
            std::vector<double> breaks = real_list(objv[7], "the breakpoint list");
            for (double point : breaks) {
                std::size_t index = std::lower_bound(times.begin(), times.end(), point) - times.begin();
                std::size_t best = index;
                if (index == times.size() || (index > 0 && point - times[index - 1] < times[index] - point)) {
                    best = index - 1;
                }
                double span = times.back() - times.front();
                if (best >= times.size() || std::abs(times[best] - point) > 1e-9 * span) {
                    fail("the breakpoint " + number(point) + " s is not a time point");
                }
                if (best + 1 < times.size()) {
                    restart[best + 1] = true;
                }
            }
        }
        Figures figures = surrogate(network, observer, drivers, times, from, to, keep, sweep_limit(interp), restart);
        auto list = [](const RealVector &values) {
            Tcl_Obj *items = Tcl_NewListObj(0, nullptr);
            for (Eigen::Index k = 0; k < values.size(); k++) {
                Tcl_ListObjAppendElement(nullptr, items, Tcl_NewDoubleObj(values(k)));
            }
            return items;
        };
        double period = to - from;
        RealVector peak(figures.rows.size()), rms(figures.rows.size()), average(figures.rows.size());
        RealVector forward(figures.rows.size()), backward(figures.rows.size());
        for (std::size_t m = 0; m < figures.rows.size(); m++) {
            peak(m) = figures.rows[m].peak;
            rms(m) = figures.rows[m].rms;
            forward(m) = figures.rows[m].forward;
            backward(m) = figures.rows[m].backward;
            average(m) = std::max(forward(m), backward(m)) / period;
        }
        Tcl_Obj *result = Tcl_NewListObj(0, nullptr);
        pair("peak", list(peak), result);
        pair("rms", list(rms), result);
        pair("average", list(average), result);
        pair("forward", list(forward), result);
        pair("backward", list(backward), result);
        RealVector middle = Eigen::Map<RealVector>(figures.middle.data(), figures.middle.size());
        RealVector end = Eigen::Map<RealVector>(figures.end.data(), figures.end.size());
        pair("middle", list(middle), result);
        pair("end", list(end), result);
        RealVector far_values = Eigen::Map<RealVector>(figures.far.data(), figures.far.size());
        pair("far", list(far_values), result);
        RealVector near_values = Eigen::Map<RealVector>(figures.near.data(), figures.near.size());
        pair("near", list(near_values), result);
        pair("low", Tcl_NewDoubleObj(figures.low), result);
        pair("high", Tcl_NewDoubleObj(figures.high), result);
        pair("newton", Tcl_NewIntObj(figures.newton_most), result);
        if (keep) {
            Tcl_Obj *voltages = Tcl_NewListObj(0, nullptr);
            for (const RealVector &value : figures.voltages) {
                Tcl_ListObjAppendElement(nullptr, voltages, list(value));
            }
            pair("voltages", voltages, result);
        }
        return result;
    });
}

int figures_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    if (objc != 5) {
        Tcl_WrongNumArgs(interp, 1, objv, "times currents from to");
        return TCL_ERROR;
    }
    return guarded(interp, "meltcore::figures", [&] {
        std::vector<double> times = real_list(objv[1], "the time list");
        std::vector<double> current = real_list(objv[2], "the current list");
        double from = real_number(objv[3], "the window start");
        double to = real_number(objv[4], "the window end");
        Waveform found = waveform_figures(times, current, from, to);
        Tcl_Obj *result = Tcl_NewListObj(0, nullptr);
        pair("peak", Tcl_NewDoubleObj(found.peak), result);
        pair("rms", Tcl_NewDoubleObj(found.rms), result);
        pair("average", Tcl_NewDoubleObj(std::max(found.forward, found.backward) / (to - from)), result);
        pair("forward", Tcl_NewDoubleObj(found.forward), result);
        pair("backward", Tcl_NewDoubleObj(found.backward), result);
        return result;
    });
}

int current_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    if (objc != 4) {
        Tcl_WrongNumArgs(interp, 1, objv, "driver gate output");
        return TCL_ERROR;
    }
    return guarded(interp, "meltcore::current", [&] {
        std::shared_ptr<const DriverModel> model = read_driver_model(objv[1], "the driver");
        if (model->pins.size() != 1 || model->nodes.size() != 1) {
            fail("the driver has " + std::to_string(model->pins.size()) + " pins and " + std::to_string(model->nodes.size())
                 + " nodes, not one of each; meltcore::driver_currents takes it");
        }
        double voltages[2] = {real_number(objv[2], "the gate voltage"), real_number(objv[3], "the output voltage")};
        double current, slopes[2];
        driver_currents(*model, voltages, &current, slopes);
        Tcl_Obj *result = Tcl_NewListObj(0, nullptr);
        pair("current", Tcl_NewDoubleObj(current), result);
        pair("slope", Tcl_NewDoubleObj(slopes[1]), result);
        return result;
    });
}

// a driver model by the name it is kept under, or read whole
std::shared_ptr<const DriverModel> kept_or_read(const Store &store, Tcl_Obj *object)
{
    std::string name;
    if (kept_name(object, name)) {
        auto found = store.drivers.find(name);
        if (found == store.drivers.end()) {
            fail("no driver is kept as '" + name + "'");
        }
        return found->second;
    }
    return read_driver_model(object, "the driver");
}

// the current that the capacitances draw out of each node at each sample of
// pin and node voltages with the rates of the same sample, tables and
// branches together
int driver_drawn_command(ClientData data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    if (objc != 4) {
        Tcl_WrongNumArgs(interp, 1, objv, "driver samples rates");
        return TCL_ERROR;
    }
    const Store &store = *static_cast<Store *>(data);
    return guarded(interp, "meltcore::driver_drawn", [&] {
        std::shared_ptr<const DriverModel> model = kept_or_read(store, objv[1]);
        std::size_t count = model->nodes.size();
        std::size_t pins = model->pins.size();
        std::size_t width = pins + count;
        std::vector<Tcl_Obj *> samples = elements(objv[2], "the sample list");
        std::vector<Tcl_Obj *> rates = elements(objv[3], "the rate list");
        if (samples.size() != rates.size()) {
            fail(std::to_string(samples.size()) + " samples and " + std::to_string(rates.size()) + " rates");
        }
        std::vector<double> drawn(count);
        Tcl_Obj *result = Tcl_NewListObj(0, nullptr);
        for (std::size_t s = 0; s < samples.size(); s++) {
            std::vector<double> voltages = real_list(samples[s], "sample " + std::to_string(s + 1));
            std::vector<double> slopes = real_list(rates[s], "rates " + std::to_string(s + 1));
            if (voltages.size() != width || slopes.size() != width) {
                fail("sample " + std::to_string(s + 1) + " has " + std::to_string(voltages.size()) + " voltages and "
                     + std::to_string(slopes.size()) + " rates for " + std::to_string(pins) + " pins and "
                     + std::to_string(count) + " nodes");
            }
            tabled_currents(*model, voltages.data(), slopes.data(), drawn.data(), nullptr);
            for (const Branch &branch : model->branches) {
                double first = slopes[branch.first];
                double second = branch.second < 0 ? 0.0 : slopes[branch.second];
                if (branch.first >= int(pins)) {
                    drawn[branch.first - pins] += branch.capacitance * (first - second);
                }
                if (branch.second >= int(pins) && !branch.one_sided) {
                    drawn[branch.second - pins] += branch.capacitance * (second - first);
                }
            }
            Tcl_Obj *items = Tcl_NewListObj(0, nullptr);
            for (double value : drawn) {
                Tcl_ListObjAppendElement(nullptr, items, Tcl_NewDoubleObj(value));
            }
            Tcl_ListObjAppendElement(nullptr, result, items);
        }
        return result;
    });
}

// the stage currents into each node at each sample of pin and node voltages,
// and with slopes their derivatives over every pin and node
int driver_currents_command(ClientData data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    if (objc != 3 && objc != 4) {
        Tcl_WrongNumArgs(interp, 1, objv, "driver samples ?slopes?");
        return TCL_ERROR;
    }
    const Store &store = *static_cast<Store *>(data);
    return guarded(interp, "meltcore::driver_currents", [&] {
        std::shared_ptr<const DriverModel> model = kept_or_read(store, objv[1]);
        bool with_slopes = false;
        if (objc == 4) {
            int flag;
            if (Tcl_GetBooleanFromObj(nullptr, objv[3], &flag) != TCL_OK) {
                fail("slopes is not a boolean");
            }
            with_slopes = flag;
        }
        std::size_t count = model->nodes.size();
        std::size_t width = model->pins.size() + count;
        std::vector<double> currents(count), slopes(count * width);
        auto list = [](const double *values, std::size_t size) {
            Tcl_Obj *items = Tcl_NewListObj(0, nullptr);
            for (std::size_t k = 0; k < size; k++) {
                Tcl_ListObjAppendElement(nullptr, items, Tcl_NewDoubleObj(values[k]));
            }
            return items;
        };
        std::vector<Tcl_Obj *> samples = elements(objv[2], "the sample list");
        Tcl_Obj *result = Tcl_NewListObj(0, nullptr);
        for (std::size_t s = 0; s < samples.size(); s++) {
            std::vector<double> voltages = real_list(samples[s], "sample " + std::to_string(s + 1));
            if (voltages.size() != width) {
                fail("sample " + std::to_string(s + 1) + " has " + std::to_string(voltages.size()) + " voltages for "
                     + std::to_string(model->pins.size()) + " pins and " + std::to_string(count) + " nodes");
            }
            driver_currents(*model, voltages.data(), currents.data(), with_slopes ? slopes.data() : nullptr);
            if (!with_slopes) {
                Tcl_ListObjAppendElement(nullptr, result, list(currents.data(), count));
                continue;
            }
            Tcl_Obj *rows = Tcl_NewListObj(0, nullptr);
            for (std::size_t m = 0; m < count; m++) {
                Tcl_ListObjAppendElement(nullptr, rows, list(&slopes[m * width], width));
            }
            Tcl_Obj *item = Tcl_NewListObj(0, nullptr);
            pair("currents", list(currents.data(), count), item);
            pair("slopes", rows, item);
            Tcl_ListObjAppendElement(nullptr, result, item);
        }
        return result;
    });
}

int version_command(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    if (objc != 1) {
        Tcl_WrongNumArgs(interp, 1, objv, nullptr);
        return TCL_ERROR;
    }
    Tcl_Obj *result = Tcl_NewListObj(0, nullptr);
    pair("package", Tcl_NewStringObj(package_version, -1), result);
    pair("sources", Tcl_NewStringObj(sources_digest, -1), result);
    Tcl_SetObjResult(interp, result);
    return TCL_OK;
}

}

}

extern "C" int Meltcore_Init(Tcl_Interp *interp)
{
    using namespace meltcore;
    if (Tcl_InitStubs(interp, "8.6", 0) == nullptr) {
        return TCL_ERROR;
    }
    if (Tcl_FindNamespace(interp, "::meltcore", nullptr, 0) == nullptr
        && Tcl_CreateNamespace(interp, "::meltcore", nullptr, nullptr) == nullptr) {
        return TCL_ERROR;
    }
    Tcl_CreateObjCommand(interp, "::meltcore::chain", chain_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::meltcore::admittance", admittance_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::meltcore::logm", logm_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::meltcore::vectfit", vectfit_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::meltcore::passivity", passivity_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::meltcore::realised", realised_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::meltcore::modes", modes_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::meltcore::clipped", clipped_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::meltcore::line", line_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::meltcore::figures", figures_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::meltcore::current", current_command, nullptr, nullptr);
    Tcl_CreateObjCommand(interp, "::meltcore::version", version_command, nullptr, nullptr);

    // kept items live as long as the interpreter
    Store *store = static_cast<Store *>(Tcl_GetAssocData(interp, "meltcore", nullptr));
    if (store == nullptr) {
        store = new Store;
        Tcl_SetAssocData(interp, "meltcore", delete_store, store);
    }
    if (Tcl_GetVar2Ex(interp, "::meltcore::sweeps", nullptr, TCL_GLOBAL_ONLY) == nullptr) {
        Tcl_SetVar2Ex(interp, "::meltcore::sweeps", nullptr, Tcl_NewIntObj(sweeps_by_default), TCL_GLOBAL_ONLY);
    }
    Tcl_CreateObjCommand(interp, "::meltcore::surrogate", surrogate_command, store, nullptr);
    Tcl_CreateObjCommand(interp, "::meltcore::keep", keep_command, store, nullptr);
    Tcl_CreateObjCommand(interp, "::meltcore::forget", forget_command, store, nullptr);
    Tcl_CreateObjCommand(interp, "::meltcore::driver_currents", driver_currents_command, store, nullptr);
    Tcl_CreateObjCommand(interp, "::meltcore::driver_drawn", driver_drawn_command, store, nullptr);
    return Tcl_PkgProvide(interp, "meltcore", package_version);
}
